from sheet import Sheet, symbol

# W (um) and nf at L = 0.15
LAST_P = (18, 6)
LAST_N = (12, 4)
SWITCH = (48, 16)

CAP_UNITS = 36
CAP_UNIT_W = 30
CAP_UNIT_L = 30
BLEED_W = 1
BLEED_L = 59
WIRE_LO = "30f"
WIRE_RF = "50f"


def switch_core():
    sh = Sheet(__file__)
    sh.title("switching core: last LO driver, series switch and baseband capacitor for each of the four paths")
    sh.text("switch 48u: 16 ohm at tt, 29 ohm at slow_hot with the RF node at 0 V", 0, -860)
    sh.text("66 pF a path as 36 units of 30u x 30u, one instance each so that each unit draws its own mismatch", 0, -830)
    sh.text("wire estimates go once the core is drawn", 0, -800)
    sh.text("last inverter 18u/12u: about 50 ps gate rise at tt, and a strong pull-down so the gate is off before the next phase turns on", 0, -770)
    sh.ports(["RF", "L0B", "L1B", "L2B", "L3B"], ["B0", "B1", "B2", "B3"], ["VDD", "VSS"])

    for k in range(4):
        x0 = 600 * k
        lo, gate, out = f"L{k}B", f"G{k}", f"B{k}"
        sh.fet("pfet_01v8", f"MP{k}", x0 + 100, -100, gate, lo, "VDD", "VDD", *LAST_P)
        sh.fet("nfet_01v8", f"MN{k}", x0 + 100, 100, gate, lo, "VSS", "VSS", *LAST_N)
        sh.fet("nfet_01v8", f"MS{k}", x0 + 300, 0, "RF", gate, out, "VSS", *SWITCH)
        sh.mim(f"XC{k}[{CAP_UNITS - 1}:0]", x0 + 450, 100, out, "VSS", CAP_UNIT_W, CAP_UNIT_L)
        sh.cap(f"Cwire_l{k}b", x0 + 550, 100, lo, WIRE_LO)

    sh.res("RBLEED", 2500, 0, "RF", "VSS", "VSS", BLEED_W, BLEED_L)
    sh.cap("Cwire_rf", 2600, 0, "RF", WIRE_RF)

    sh.save("switch_core")
    symbol("switch_core", [("RF", "in"), ("L0B", "in"), ("L1B", "in"), ("L2B", "in"), ("L3B", "in"),
                           ("B0", "out"), ("B1", "out"), ("B2", "out"), ("B3", "out"),
                           ("VDD", "inout"), ("VSS", "inout")], __file__)


if __name__ == "__main__":
    switch_core()
