"""Layout of yo_detff_yu12_1 (schematic: yo_detff_yu12_1.cdl) on template v2,
drawn with klayout.db from the rule table (the specification, sections 2-3).

Lower half, transparent while CLK is high (the specification, section 2.5):
NMOS row, from the left: the clock inverter's MN8, the pass device MN2
(D -> N3), the multiplexer device MN4 (two fingers around X) and the latch
inverter's MN6; PMOS row: MP6, MP2 (restore) and MP4.
Upper half, mirrored about the VDD rail, transparent while CLK is low: NMOS
row: the pass device MN1 (D -> N1), the multiplexer device MN3 (two fingers
around X), the latch inverter's MN5 and the output inverter's MN7 (three
fingers of 0.96 um); PMOS row: MP1 (restore), MP3 and MP5.

Each NMOS row grows up from next to its VSS rail, with its contacts next to
the rail but the multiplexer's X contact at the far side, so that the two N4
(N2) contacts can be joined under it. The PMOS devices stand in three slots
of each half's PMOS row (PMOS_SLOTS), between the GatPoly lines that carry D,
X, CLK and CLKB across the VDD rail (CROSSINGS), so that each crossing runs
straight down into both halves. The wiring is found by yokededge.route in
GatPoly and Metal1 only, nets in ORDER; the pins are placed after it, nearest
to the points of PINS.
"""
from yokededge.route import route_canvas
from yokededge.template import HEIGHT

WIDTH = 6240  # 13 sites
# GatPoly crossings of the middle rail: net -> x (nm), on tap positions 240 + 480 i
CROSSINGS = {"CLKB": 240, "D": 1680, "CLK": 3600, "X": 5520}
ORDER = ["CLK", "X", "CLKB", "D", "N3", "N4", "N1", "N2", "Q"]
PINS = {"D": (1920, 3050), "CLK": (3360, 3050), "Q": (4800, HEIGHT - 3050)}
X0 = 615                      # x of the NMOS rows' first column (nm)
N_EDGE = 480                  # NMOS rows: outer Activ edge (pSD.j from the tap's pSD)
P_EDGE = {"lower": 2500, "upper": 2400}   # PMOS rows: Activ bottom (local y)
PMOS_SLOTS = (555, 2235, 3915)            # x of each PMOS chain's first column

# device widths (nm), as in the CDL
W_PASS, W_LATN, W_LATP, W_RESTORE = 700, 960, 550, 400
W_MUX, W_OUTN, W_OUTP = 850, 960, 400
W_CKN, W_CKP = 500, 700


def draw(c):
    s = c.half(False).col_pitch()

    def col(k):
        return X0 + k * s

    b = c.half(False)   # lower half: transparent while CLK is high
    t = c.half(True)    # upper half, mirrored about the VDD rail: transparent while CLK is low

    # ---------------- NMOS rows ----------------
    b.chain("n", col(0), ["CLKB", ("CLK", W_CKN), "VSS"], N_EDGE)                      # MN8
    b.chain("n", col(5), ["D", ("CLK", W_PASS), "N3"], N_EDGE)                         # MN2
    b.chain("n", col(11), ["N4", ("CLKB", W_MUX), ("X", "far"), ("CLKB", W_MUX), "N4", # MN4 a, b
                           ("N3", W_LATN), "VSS"], N_EDGE)                             # MN6
    t.chain("n", col(0), ["D", ("CLKB", W_PASS), "N1"], N_EDGE)                        # MN1
    t.chain("n", col(6), ["N2", ("CLK", W_MUX), ("X", "far"), ("CLK", W_MUX), "N2",    # MN3 a, b
                          ("N1", W_LATN), "VSS",                                       # MN5
                          ("X", W_OUTN), "Q", ("X", W_OUTN), "VSS",                    # MN7 a, b
                          ("X", W_OUTN), "Q"], N_EDGE)                                 # MN7 c

    # ---------------- PMOS rows, one chain in each slot ----------------
    lower_p = (["CLKB", ("CLK", W_CKP), "VDD"],                                        # MP6
               ["N3", ("N4", W_RESTORE), "VDD"],                                       # MP2
               ["N4", ("N3", W_LATP), "VDD"])                                          # MP4
    upper_p = (["N1", ("N2", W_RESTORE), "VDD"],                                       # MP1
               ["N2", ("N1", W_LATP), "VDD"],                                          # MP3
               ["VDD", ("X", W_OUTP), "Q"])                                            # MP5
    for half, seqs, edge in ((b, lower_p, P_EDGE["lower"]), (t, upper_p, P_EDGE["upper"])):
        for x, seq in zip(PMOS_SLOTS, seqs):
            half.chain("p", x, seq, edge, grow=1)

    # ---------------- wiring and pins (the specification, sections 2.4, 2.6) ----------------
    return route_canvas(c, ORDER, PINS)
