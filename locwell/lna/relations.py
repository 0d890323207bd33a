from locwell.lna.design import feedback_ohms
from locwell.lna.figures import RS

# The wideband LNA thesis, Sections 2.1 and 2.2 (equations 2.1 to 2.4), in MOS form.

def input_impedance(rf, r1, gm1):
    return (rf + r1) / (1 + gm1 * r1)


def first_stage_gain(rf, r1, gm1):
    return (1 - gm1 * rf) * r1 / (r1 + rf)


def cancelling_gm2(gm3, rf, rs=RS):
    return gm3 * (1 + rf / rs)


def path_ratio(gm2, gm3, rf, rs=RS):
    return gm2 * rs / ((rs + rf) * gm3)


def output_gain(gm2, gm3, av1, gl):
    """|S21| into the load, which is the output voltage over the input voltage when the input is matched."""
    return (gm3 * abs(av1) + gm2) / (gm3 + gl)


def relations(figures, chosen, ghz=0.2):
    """The relations at one operating point. R1 holds M1, P1 and Rb3 (through Cc, a short in the band); GL holds
    the load and the output conductances of M2, P2 and the follower's body and drain. Above the gate filters'
    corner, Cgd of P1 and P2 moves their gates with X and OUT, and that share of the swing (from the AC run at
    ghz) times their gm loads the node as a conductance."""
    device = figures["devices"]
    rf = feedback_ohms(chosen)
    gm1, gm2, gm3 = (device[name]["gm"] for name in ("m1", "m2", "m3"))
    p1_feedback = device["p1"]["gm"] * figures["p1_gate"][ghz][0]
    p2_feedback = device["p2"]["gm"] * figures["p2_gate"][ghz][0]
    r1 = 1 / (device["m1"]["gds"] + device["p1"]["gds"] + p1_feedback + 1 / chosen["rb3"].cell.nominal_ohms())
    gl = (1 / RS + device["m2"]["gds"] + device["p2"]["gds"] + p2_feedback + device["m3"]["gmb"]
          + device["m3"]["gds"])
    av1 = first_stage_gain(rf, r1, gm1)
    return {
        "gm1_ms": gm1 * 1e3, "gm2_ms": gm2 * 1e3, "gm3_ms": gm3 * 1e3, "r1_ohm": r1, "rf_ohm": rf,
        "gl_ms": gl * 1e3, "zin_ohm": input_impedance(rf, r1, gm1), "first_stage_gain": av1,
        "gain": output_gain(gm2, gm3, av1, gl), "path_ratio": path_ratio(gm2, gm3, rf),
        "cancelling_gm2_ms": cancelling_gm2(gm3, rf) * 1e3,
        "p1_feedback_ms": p1_feedback * 1e3, "p2_feedback_ms": p2_feedback * 1e3,
    }
