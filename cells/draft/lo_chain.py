from sheet import Sheet, symbol

# W (um) and nf, all at L = 0.15
SIZES = {
    "inv_p": (2, 1),
    "inv_n": (2, 1),
    "lat_d_p": (6, 2),
    "lat_d_n": (2, 1),
    "lat_ck_p": (16, 4),
    "lat_ck_n": (4, 2),
    "lat_en_p": (16, 4),
    "lat_en_n": (4, 2),
    "keep_p": (1.5, 1),
    "keep_n": (1, 1),
    "lat_rst_p": (2, 1),
    "lat_rst_n": (1, 1),
    "nor_p": (6, 2),
    "nor_n": (1, 1),
    "enb_p": (2, 1),
    "enb_n": (1, 1),
    "d1_p": (1.5, 1),
    "d1_n": (0.5, 1),
    "d2_p": (1.6, 1),
    "d2_n": (2, 1),
    "d3_p": (10, 2),
    "d3_n": (4, 2),
}

WIRE_DIVIDER = "10f"
WIRE_PHASE = "20f"


def pmos(sheet, name, x, y, size, d, g, s, b, note=None):
    w, nf = SIZES[size]
    sheet.fet("pfet_01v8", name, x, y, d, g, s, b, w, nf, note=note)


def nmos(sheet, name, x, y, size, d, g, s, b, note=None):
    w, nf = SIZES[size]
    sheet.fet("nfet_01v8", name, x, y, d, g, s, b, w, nf, note=note)


def divider():
    sh = Sheet(__file__)
    sh.title("divide by two: master latch (I) open on CK_P, slave latch (Q) open on CK_N", 0, -1100)
    sh.text("each latch is a pair of clocked inverters that drive both outputs at once, held by a weak cross-coupled pair", 0, -1060)
    sh.text("EN low opens the clocked stacks and resets both latches to I = Q = 0, which holds with the clock running", 0, -1030)
    sh.ports(["CK_P", "CK_N", "EN"], ["I", "IB", "Q", "QB"], ["VDD", "VSS"], y=-950)

    pmos(sh, "MPE", 0, -500, "inv_p", "ENB", "EN", "VDD", "VDD", "drives 32u of head gates, fast so the heads open with the tails")
    nmos(sh, "MNE", 0, -300, "inv_n", "ENB", "EN", "VSS", "VSS")

    latches = [("M", "I", "IB", "QB", "Q", "CK_P", "CK_N", 300), ("S", "Q", "QB", "I", "IB", "CK_N", "CK_P", 1700)]
    for tag, out, outb, d, db, ck, ckb, x0 in latches:
        first = tag == "M"
        head, mid_p, tail, mid_n = f"H{tag}", f"F{tag}", f"T{tag}", f"E{tag}"

        # clocked stack
        pmos(sh, f"MP{tag}0", x0 + 100, -700, "lat_en_p", mid_p, "ENB", "VDD", "VDD",
             "enable and clock heads, shared by both sides, wide for the 1.62 V stack" if first else None)
        pmos(sh, f"MP{tag}1", x0 + 100, -500, "lat_ck_p", head, ckb, mid_p, "VDD")
        pmos(sh, f"MP{tag}2", x0, -300, "lat_d_p", out, db, head, "VDD",
             "data pmos, output rise close to the nmos fall" if first else None)
        pmos(sh, f"MP{tag}3", x0 + 200, -300, "lat_d_p", outb, d, head, "VDD")
        nmos(sh, f"MN{tag}2", x0, -100, "lat_d_n", out, db, tail, "VSS")
        nmos(sh, f"MN{tag}3", x0 + 200, -100, "lat_d_n", outb, d, tail, "VSS")
        nmos(sh, f"MN{tag}1", x0 + 100, 100, "lat_ck_n", tail, ck, mid_n, "VSS")
        nmos(sh, f"MN{tag}0", x0 + 100, 300, "lat_en_n", mid_n, "EN", "VSS", "VSS")

        # keeper
        pmos(sh, f"MP{tag}4", x0 + 500, -300, "keep_p", out, outb, "VDD", "VDD",
             "keeper, only holds the state" if first else None)
        pmos(sh, f"MP{tag}5", x0 + 700, -300, "keep_p", outb, out, "VDD", "VDD")
        nmos(sh, f"MN{tag}4", x0 + 500, -100, "keep_n", out, outb, "VSS", "VSS")
        nmos(sh, f"MN{tag}5", x0 + 700, -100, "keep_n", outb, out, "VSS", "VSS")

        # reset and dummies
        pmos(sh, f"MP{tag}6", x0 + 900, -300, "lat_rst_p", outb, "EN", "VDD", "VDD",
             "reset pulls both sides, so the keeper never decides the reset state" if first else None)
        pmos(sh, f"MP{tag}7", x0 + 1100, -300, "lat_rst_p", out, "VDD", "VDD", "VDD",
             "dummies balance the reset load" if first else None)
        nmos(sh, f"MN{tag}6", x0 + 900, -100, "lat_rst_n", out, "ENB", "VSS", "VSS")
        nmos(sh, f"MN{tag}7", x0 + 1100, -100, "lat_rst_n", outb, "VSS", "VSS", "VSS")

    for i, net in enumerate(["I", "IB", "Q", "QB"]):
        sh.cap(f"Cwire_{net.lower()}", 3200 + 150 * i, 100, net, WIRE_DIVIDER,
               note="route to phase_gen" if i == 0 else None)

    sh.save("divider")
    symbol("divider", [("CK_P", "in"), ("CK_N", "in"), ("EN", "in"), ("I", "out"), ("IB", "out"),
                       ("Q", "out"), ("QB", "out"), ("VDD", "inout"), ("VSS", "inout")], __file__)


def phase_gen():
    sh = Sheet(__file__)
    sh.title("four nor3 phases, P0 = NOR(IB, Q, ENB) ... P3 = NOR(I, Q, ENB)")
    sh.text("pmos stack from VDD: ENB, the ending input, then the starting input next to the output, the same in every gate", 0, -860)
    sh.ports(["I", "IB", "Q", "QB", "EN"], ["P0", "P1", "P2", "P3"], ["VDD", "VSS"])

    pmos(sh, "MPE", 0, -300, "enb_p", "ENB", "EN", "VDD", "VDD", "static, drives the eight ENB gates")
    nmos(sh, "MNE", 0, -100, "enb_n", "ENB", "EN", "VSS", "VSS")

    gates = [("0", "IB", "Q"), ("1", "QB", "IB"), ("2", "I", "QB"), ("3", "Q", "I")]
    for k, start, end in gates:
        x0 = 400 + 600 * int(k)
        out = f"P{k}"
        first = k == "0"
        pmos(sh, f"MP{k}0", x0, -500, "nor_p", f"A{k}", "ENB", "VDD", "VDD",
             "6u series pmos: wide so the rise tracks the nmos fall over corners" if first else None)
        pmos(sh, f"MP{k}1", x0, -400, "nor_p", f"B{k}", end, f"A{k}", "VDD")
        pmos(sh, f"MP{k}2", x0, -300, "nor_p", out, start, f"B{k}", "VDD")
        nmos(sh, f"MN{k}0", x0, -100, "nor_n", out, start, "VSS", "VSS",
             "parallel nmos, fast fall" if first else None)
        nmos(sh, f"MN{k}1", x0 + 200, -100, "nor_n", out, end, "VSS", "VSS")
        nmos(sh, f"MN{k}2", x0 + 400, -100, "nor_n", out, "ENB", "VSS", "VSS")
        sh.cap(f"Cwire_p{k}", x0 + 200, 150, out, WIRE_PHASE, note="route to lo_driver" if first else None)

    sh.save("phase_gen")
    symbol("phase_gen", [("I", "in"), ("IB", "in"), ("Q", "in"), ("QB", "in"), ("EN", "in"), ("P0", "out"),
                         ("P1", "out"), ("P2", "out"), ("P3", "out"), ("VDD", "inout"), ("VSS", "inout")], __file__)


def lo_driver():
    sh = Sheet(__file__)
    sh.title("three tapered inverters, Y is active low for the core's last inverter")
    sh.text("the first two stages delay the turn-on edge, so every switch gate is below 0.3 V before the next one rises", 0, -860)
    sh.ports(["A"], ["Y"], ["VDD", "VSS"])

    stages = [("1", "A", "X1", "weak nmos, late on the rising input"),
              ("2", "X1", "X2", "weak pmos, late again"),
              ("3", "X2", "Y", "drives the 30 fF wire and the 30u last inverter")]
    for i, (k, a, y, note) in enumerate(stages):
        pmos(sh, f"MP{k}", 300 * i, -300, f"d{k}_p", y, a, "VDD", "VDD", note)
        nmos(sh, f"MN{k}", 300 * i, -100, f"d{k}_n", y, a, "VSS", "VSS")

    sh.save("lo_driver")
    symbol("lo_driver", [("A", "in"), ("Y", "out"), ("VDD", "inout"), ("VSS", "inout")], __file__)


if __name__ == "__main__":
    divider()
    phase_gen()
    lo_driver()
