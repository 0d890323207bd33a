from locwell import build, spice

# Resistance of a resistor array in ngspice, for the arrays' tests.


def measured_ohms(array, folder, temp=27):
    """The array's resistance from PLUS to MINUS at 1 V and temp, with its VSS on ground."""
    deck = "\n".join([
        f"{array.name} from PLUS to MINUS at 1 V",
        spice.model_lines(),
        build.schematic(array),
        f"X1 plus 0 0 {array.name}",
        "V1 plus 0 1",
        f".temp {temp}",
        ".control", "op", "let ohms = -1 / i(v1)", "print ohms", ".endc", ".end", "",
    ])
    return spice.run(deck, folder, ["ohms"])["ohms"]
