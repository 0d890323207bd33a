import numpy as np


class Plot:
    def __init__(self, name, traces):
        self.name = name
        self.traces = traces

    def get_plot_name(self):
        return self.name

    def get_trace_names(self):
        return list(self.traces)

    def get_trace(self, name):
        wave = np.array(self.traces[name])

        class Trace:
            def get_wave(self):
                return wave
        return Trace()


class Raw:
    def __init__(self, plots):
        self.plots = plots
