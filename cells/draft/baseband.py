from sheet import Sheet, symbol

# lengths and widths in um, each wide pfet has nf fingers of FINGER um
FINGER = 5
PAIR_L = 0.35
PAIR_NF = 180
TAIL_NF = 1035
REF_NF = 46
K_NF = 184
BIAS_L = 1
RES_W = 2.85
RES_L = 4.9
RS_UNITS = 12
RB_UNITS = 2
NMIRROR_W = 10
NMIRROR_L = 1
WEAK_L = 8
SENSE_W = 4
INJECT_W = 4
INJECT_L = 0.5


def if_buffer():
    sh = Sheet(__file__)
    sh.title("if buffer: degenerated pfet pair with its n-well at VDD, res_high_po loads to VSS, no feedback")
    sh.text(f"gain = gm RL / (1 + (gm + gmb) RS) with RS = RL / {RS_UNITS} from one resistor unit and gm set by RB in the bias cell", 0, -860)
    sh.text("INP drives the OUTN side, so OUTP rises with INP", 0, -830)

    # ports in .subckt order
    sh.port("ipin", 0, -760, "INP")
    sh.port("ipin", 0, -730, "INN")
    sh.port("opin", 150, -760, "OUTP")
    sh.port("opin", 150, -730, "OUTN")
    sh.port("ipin", 0, -700, "VBP")
    sh.port("ipin", 0, -670, "EN")
    sh.port("iopin", 300, -760, "VDD")
    sh.port("iopin", 300, -730, "VSS")

    # tail and degeneration
    sh.fet("pfet_01v8", "M3", 300, -400, "TAIL", "VBP", "VDD", "VDD", TAIL_NF * FINGER, TAIL_NF, BIAS_L,
           f"tail: {TAIL_NF / REF_NF:g} x the bias reference, L {BIAS_L} for mirror accuracy at low VSD")
    sh.fet("pfet_01v8", "M4", 600, -400, "VBP", "EN", "VDD", "VDD", 1, note="holds the tail off when EN is low")
    sh.res(f"RS1[{RS_UNITS - 1}:0]", 200, -250, "TAIL", "S1", "VSS", RES_W, RES_L, f"RS: {RS_UNITS} load units in parallel")
    sh.res(f"RS2[{RS_UNITS - 1}:0]", 400, -250, "TAIL", "S2", "VSS", RES_W, RES_L)

    # pair and loads
    sh.fet("pfet_01v8", "M1", 180, -100, "OUTN", "INP", "S1", "VDD", PAIR_NF * FINGER, PAIR_NF, PAIR_L,
           f"L {PAIR_L}: |Vth| near 1.0 V at fast_hot keeps the pair saturated, and ro near 8k")
    sh.fet("pfet_01v8", "M2", 380, -100, "OUTP", "INN", "S2", "VDD", PAIR_NF * FINGER, PAIR_NF, PAIR_L)
    sh.res("RL1", 200, 50, "OUTN", "VSS", "VSS", RES_W, RES_L, f"RL: one unit, {RES_W} x {RES_L}, 0.70k at tt")
    sh.res("RL2", 400, 50, "OUTP", "VSS", "VSS", RES_W, RES_L)

    # wire estimates
    sh.cap("Cwire_tail", 600, -250, "TAIL", "40f")
    sh.cap("Cwire_outp", 600, 50, "OUTP", "20f")
    sh.cap("Cwire_outn", 700, 50, "OUTN", "20f")
    sh.cap("Cwire_vbp", 700, -250, "VBP", "30f")

    sh.save("if_buffer")
    symbol("if_buffer", [("INP", "in"), ("INN", "in"), ("OUTP", "out"), ("OUTN", "out"),
                         ("VBP", "in"), ("EN", "in"), ("VDD", "inout"), ("VSS", "inout")], __file__)


def bias():
    sh = Sheet(__file__)
    sh.title("bias: pfet beta multiplier whose reference runs at the buffer pair's W/L and current density, so the pair's gm tracks 1 / RB")
    sh.text("start-up: XS rises whenever EN is high and VN is low, and M7 then pulls VBP down until the loop conducts", 0, -860)
    sh.port("ipin", 0, -760, "EN")
    sh.port("opin", 150, -760, "VBP")
    sh.port("iopin", 300, -760, "VDD")
    sh.port("iopin", 300, -730, "VSS")

    # beta multiplier
    sh.fet("pfet_01v8", "M1", 100, -400, "VBP", "VBP", "VDD", "VDD", REF_NF * FINGER, REF_NF, BIAS_L,
           "reference: W/L of the pair / 11.25")
    sh.fet("pfet_01v8", "M2", 400, -400, "VN", "VBP", "SB", "VDD", K_NF * FINGER, K_NF, BIAS_L,
           f"K = {K_NF / REF_NF:g}")
    rb_nets = ["VDD"] + [f"RB{i}" for i in range(1, RB_UNITS)] + ["SB"]
    for i in range(RB_UNITS):
        sh.res(f"RB{i + 1}", 420, -700 + 80 * i, rb_nets[i], rb_nets[i + 1], "VSS", RES_W, RES_L,
               "RB: load units in series" if i == 0 else None)
    sh.fet("nfet_01v8", "M5", 100, -200, "VBP", "VN", "VSS", "VSS", NMIRROR_W, 2, NMIRROR_L)
    sh.fet("nfet_01v8", "M6", 400, -200, "VN", "VN", "VSS", "VSS", NMIRROR_W, 2, NMIRROR_L)

    # enable
    sh.fet("pfet_01v8", "M10", 700, -400, "ENB", "EN", "VDD", "VDD", 1)
    sh.fet("nfet_01v8", "M11", 700, -200, "ENB", "EN", "VSS", "VSS", 0.5)
    sh.fet("pfet_01v8", "M12", 900, -400, "VBP", "EN", "VDD", "VDD", 1, note="off state: VBP at VDD, VN at VSS")
    sh.fet("nfet_01v8", "M13", 900, -200, "VN", "ENB", "VSS", "VSS", 1)

    # start-up
    sh.fet("pfet_01v8", "M8", 1200, -400, "XS", "ENB", "VDD", "VDD", 0.42, 1, WEAK_L, "weak pull-up")
    sh.fet("nfet_01v8", "M9", 1200, -200, "XS", "VN", "VSS", "VSS", SENSE_W, 1, 1, "pulls XS low once VN is up")
    sh.fet("nfet_01v8", "M14", 1400, -200, "XS", "ENB", "VSS", "VSS", 0.5, note="XS low while disabled")
    sh.fet("nfet_01v8", "M7", 1600, -200, "VBP", "XS", "VSS", "VSS", INJECT_W, 1, INJECT_L, "injector, strong so that VBP and its 45 pF of tail gates fall within 50 ns")

    sh.cap("Cwire_vbp", 1800, -200, "VBP", "30f")
    sh.cap("Cwire_vn", 1900, -200, "VN", "20f")

    sh.save("bias")
    symbol("bias", [("EN", "in"), ("VBP", "out"), ("VDD", "inout"), ("VSS", "inout")], __file__)


if __name__ == "__main__":
    if_buffer()
    bias()
