import math
from dataclasses import dataclass, field

import klayout.db as db
import klayout.lay as lay

# matplotlib is not among the project's libraries, so a plot is drawn as shapes in a KLayout layout and saved through
# KLayout's layout view. One unit of the drawing is one pixel.

DBU = 0.001
MARGIN = (90, 260, 40, 50)      # left, right, top, bottom, in pixels, around each panel's frame; the legend
                                # stands in the right margin
GAP = 50                        # pixels between panels
TICKS = 8                       # about as many ticks on each axis
LINE = 2                        # line width in pixels
MARK = 6                        # marker size in pixels
INK = 0x000000
GRID = 0xd0d0d0


class PlotError(ValueError):
    pass


@dataclass
class Series:
    label: str
    x: list
    y: list
    color: int
    line: bool = True           # joined by a line; else markers alone
    marker: int = MARK          # marker size, 0 for none


@dataclass
class Panel:
    title: str
    series: list = field(default_factory=list)


def nice_step(span, count=TICKS):
    """A step of 1, 2 or 5 times a power of ten that cuts span into about count parts."""
    if not span > 0:
        raise PlotError(f"an axis spans {span}")
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def ticks(low, high):
    """The axis range widened to whole steps, and the tick values in it."""
    if low == high:
        low, high = low - 0.5, high + 0.5
    step = nice_step(high - low)
    start = math.floor(low / step + 1e-9) * step
    stop = math.ceil(high / step - 1e-9) * step
    count = int(round((stop - start) / step))
    return start, stop, [start + index * step for index in range(count + 1)]


def label(value, step):
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    return f"{value:.{decimals}f}"


def finite_points(series):
    if len(series.x) != len(series.y) or not series.x:
        raise PlotError(f"series {series.label!r} has {len(series.x)} x and {len(series.y)} y values")
    points = list(zip(series.x, series.y))
    if not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise PlotError(f"series {series.label!r} holds a value that is not finite")
    return points


def line_plot(path, panels, x_title, width=1000, panel_height=300):
    """Writes a PNG of panels stacked over a shared x axis. Each panel has its own y range, ticks and title, and a
    legend of its series in their colours."""
    if not panels:
        raise PlotError("no panels to plot")
    points = {id(series): finite_points(series) for panel in panels for series in panel.series}
    xs = [x for found in points.values() for x, _ in found]
    if not xs:
        raise PlotError("no series to plot")
    x_low, x_high, x_ticks = ticks(min(xs), max(xs))
    left, right, top, bottom = MARGIN
    height = top + len(panels) * panel_height + (len(panels) - 1) * GAP + bottom

    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("plot")
    colors = [INK, GRID] + sorted({series.color for panel in panels for series in panel.series} - {INK, GRID})
    layers = {color: layout.layer(index + 1, 0) for index, color in enumerate(colors)}

    def pixel(x, y):
        return db.Point(int(round(x / DBU)), int(round(y / DBU)))

    def text(string, x, y, color=INK):
        cell.shapes(layers[color]).insert(db.Text(string, db.Trans(pixel(x, y))))

    def segment(points_, color, line=LINE):
        cell.shapes(layers[color]).insert(db.Path([pixel(x, y) for x, y in points_], int(line / DBU)))

    frame_left, frame_right = left, width - right
    for index, panel in enumerate(panels):
        frame_top = height - top - index * (panel_height + GAP)
        frame_bottom = frame_top - panel_height
        ys = [y for series in panel.series for _, y in points[id(series)]]
        if not ys:
            raise PlotError(f"panel {panel.title!r} has no series")
        y_low, y_high, y_ticks = ticks(min(ys), max(ys))

        def place(x, y):
            return (frame_left + (x - x_low) / (x_high - x_low) * (frame_right - frame_left),
                    frame_bottom + (y - y_low) / (y_high - y_low) * panel_height)

        for value in x_ticks:
            x, _ = place(value, y_low)
            segment([(x, frame_bottom), (x, frame_top)], GRID, 1)
            text(label(value, x_ticks[1] - x_ticks[0]), x - 8, frame_bottom - 16)
        for value in y_ticks:
            _, y = place(x_low, value)
            segment([(frame_left, y), (frame_right, y)], GRID, 1)
            text(label(value, y_ticks[1] - y_ticks[0]), frame_left - 50, y - 5)
        segment([(frame_left, frame_bottom), (frame_right, frame_bottom), (frame_right, frame_top),
                 (frame_left, frame_top), (frame_left, frame_bottom)], INK)
        text(panel.title, frame_left, frame_top + 8)
        for position, series in enumerate(panel.series):
            placed = [place(x, y) for x, y in points[id(series)]]
            if series.line and len(placed) > 1:
                segment(placed, series.color)
            if series.marker:
                half = series.marker / 2
                for x, y in placed:
                    segment([(x - half, y - half), (x + half, y - half), (x + half, y + half), (x - half, y + half),
                             (x - half, y - half)], series.color, 1.5)
            text(series.label, frame_right + 12, frame_top - 12 - 16 * position, series.color)
    text(x_title, (frame_left + frame_right) / 2 - 4 * len(x_title), 12)
    save(layout, cell, layers, path, width, height)


def save(layout, cell, layers, path, width, height):
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-font", "0"),
                       ("text-point-mode", "false"), ("text-lazy-rendering", "false")):
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.max_hier()
    view.clear_layers()
    for color, layer in layers.items():
        info = layout.get_info(layer)
        properties = lay.LayerPropertiesNode()
        properties.source = f"{info.layer}/{info.datatype}@1"
        properties.frame_color = color
        properties.fill_color = color
        properties.dither_pattern = 0
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(db.DBox(0, 0, width, height))
    view.save_image(str(path), width, height)
