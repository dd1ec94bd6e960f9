"""Layout of yo_detff_yu12_1 (schematic: yo_detff_yu12_1.cdl), drawn with klayout.db
from the rule table on the double-height frame (the specification, sections 2-3).

Lower half: the path transparent while CLK is high (MN2, MN6/MP4, MP2), the
lower multiplexer device MN4 and the output inverter MN7/MP5.
Upper half, mirrored about the VDD rail: the path transparent while CLK is low
(MN1, MN5/MP3, MP1), the upper multiplexer device MN3 and the clock inverter MN8/MP6.

Each half has an NMOS row next to its VSS rail, a PMOS row next to the VDD rail
and four Metal1 tracks between them (T1..T4, from the NMOS side). Devices sit on
columns k (x = X0 + k * S): even k are source/drain contacts, odd k gates.
Source/drain nodes that connect elsewhere get a Via1 on their contact and a
vertical Metal2 line; D, CLK, CLKB and X cross between the halves on Metal2
columns k0, k4, k12 and k8.
"""
from yokededge.template import HEIGHT, PSD_PMOS, PSD_PTAP_HALF, RAIL_HALF, ROW_H

WIDTH = 6240  # 13 sites
WN = 850      # NMOS row height: the widest NMOS finger


def draw(c):
    r = c.r
    S = r.m1_width + r.m1_space           # column step: Metal1 line pitch
    X0 = 400

    def X(k):
        return X0 + S * k

    y_nb = PSD_PTAP_HALF + r.psd_ngate_space                   # NMOS Activ bottom
    y_nt = y_nb + WN                                           # NMOS Activ top
    y_pt = PSD_PMOS[1] - r.psd_pgate_enc                       # PMOS Activ top
    t1 = y_nt + r.cont_poly_activ_space + r.cont_size // 2     # first track
    pitch = r.via1_size + 2 * r.via1_m1_enc + r.m1_space
    T = {i: t1 + (i - 1) * pitch for i in (1, 2, 3, 4)}
    end = r.poly_endcap
    ext = r.cont_size // 2 + r.cont_activ_enc                  # Activ beyond a contact centre
    sd = r.poly_width // 2 + r.activ_ext                       # Activ beyond a gate centre
    band = r.cont_size + 2 * r.cont_activ_enc                  # PMOS contact band height

    def nmos(h, kg, w):
        h.activ(X(kg - 1) - ext, X(kg + 1) + ext, y_nt - w, y_nt)

    def pmos(h, kg, w):
        """PMOS contacts sit in a band at the top of the row; below it the Activ
        keeps only the drain/source extension, clear of the channel's pads."""
        h.activ(X(kg - 1) - ext, X(kg + 1) + ext, y_pt - band, y_pt)
        h.activ(X(kg) - sd, X(kg) + sd, y_pt - w, y_pt)

    def ncont(h, k, w):
        return h.contacts(X(k), y_nt - w, y_nt)

    def pcont(h, k):
        return h.contacts(X(k), y_pt - band, y_pt)

    def nvia(h, k, w):
        """Via1 on the contact of an NMOS column nearest the channel; returns its y."""
        lo, hi = ncont(h, k, w)
        y = hi - r.m1_cont_endcap - r.cont_size // 2
        h.via1(X(k), y, m1_along_y=True)
        return y

    def pvia(h, k):
        lo, hi = pcont(h, k)
        y = lo + r.m1_cont_endcap + r.cont_size // 2
        h.via1(X(k), y, m1_along_y=True)
        return y

    def to_vss(h, k, w):
        lo, hi = ncont(h, k, w)
        h.m1_v(X(k), 0, hi)

    def to_vdd(h, k):
        lo, hi = pcont(h, k)
        h.m1_v(X(k), lo, ROW_H)

    def ngate(h, kg, w, track):
        h.gate(X(kg), y_nt - w - end, T[track])
        h.poly_contact(X(kg), T[track])

    def pgate(h, kg, track):
        h.gate(X(kg), T[track], y_pt + end)
        h.poly_contact(X(kg), T[track])

    def fgate(h, kg, wn, track=None):
        h.gate(X(kg), y_nt - wn - end, y_pt + end)
        if track:
            h.poly_contact(X(kg), T[track])

    def hline(h, k1, k2, track):
        h.m1_h(X(k1), X(k2), T[track])

    def tvia(h, k, track):
        h.via1(X(k), T[track])

    # ---------------- lower half: transparent while CLK is high ----------------
    b = c.half(top=False)
    # MN2 (D -> N3, gate CLK), W 0.5
    nmos(b, 1, 500)
    ngate(b, 1, 500, 1)
    yb_d = nvia(b, 0, 500)
    yb_n3 = nvia(b, 2, 500)
    # MN6 (N4 from N3) and MN4 (N4 -> X, gate CLKB, two fingers), W 0.85
    for kg in (5, 7, 9):
        nmos(b, kg, WN)
    to_vss(b, 4, WN)
    yb_n4a = nvia(b, 6, WN)
    yb_x = nvia(b, 8, WN)
    yb_n4b = nvia(b, 10, WN)
    fgate(b, 5, WN, track=2)
    ngate(b, 7, WN, 1)
    ngate(b, 9, WN, 1)
    # MN7 (Q from X, two fingers), W 0.85
    for kg in (13, 15):
        nmos(b, kg, WN)
    to_vss(b, 12, WN)
    to_vss(b, 16, WN)
    yb_q = nvia(b, 14, WN)
    fgate(b, 13, WN, track=2)
    ngate(b, 15, WN, 2)
    # PMOS: MP2 (N3 pull-up, gate N4) W 0.3, MP4 (N4 from N3) W 0.5, MP5 (Q from X) W 0.4
    pmos(b, 3, 300)
    pmos(b, 5, 500)
    pmos(b, 13, 400)
    pgate(b, 3, 3)
    yp_n3 = pvia(b, 2)
    to_vdd(b, 4)
    yp_n4 = pvia(b, 6)
    to_vdd(b, 12)
    yp_q = pvia(b, 14)
    # channel
    hline(b, 1, 4, 1)
    tvia(b, 4, 1)                      # CLK -> Metal2 column k4
    hline(b, 7, 12, 1)
    tvia(b, 12, 1)                     # CLKB <- Metal2 column k12
    tvia(b, 2, 2)
    hline(b, 2, 5, 2)                  # N3 -> gate of MN6/MP4
    tvia(b, 8, 2)
    hline(b, 8, 15, 2)                 # X -> gates of MN7/MP5
    tvia(b, 6, 3)
    tvia(b, 10, 3)
    hline(b, 3, 10, 3)                 # N4: MN6, MN4 fingers, MP4, gate of MP2
    # lower-half Metal2
    hv = r.via1_size // 2 + r.m2_via1_endcap
    b.m2_v(X(2), yb_n3 - hv, yp_n3 + hv)
    b.m2_v(X(6), yb_n4a - hv, yp_n4 + hv)
    b.m2_v(X(10), yb_n4b - hv, T[3] + hv)
    b.m2_v(X(14), yb_q - hv, yp_q + hv)

    # ---------------- upper half: transparent while CLK is low ----------------
    t = c.half(top=True)
    # MN1 (D -> N1, gate CLKB), W 0.5
    nmos(t, 1, 500)
    ngate(t, 1, 500, 1)
    yt_d = nvia(t, 0, 500)
    yt_n1 = nvia(t, 2, 500)
    # MN5 (N2 from N1) and MN3 (N2 -> X, gate CLK, two fingers), W 0.85
    for kg in (5, 7, 9):
        nmos(t, kg, WN)
    to_vss(t, 4, WN)
    yt_n2a = nvia(t, 6, WN)
    yt_x = nvia(t, 8, WN)
    yt_n2b = nvia(t, 10, WN)
    fgate(t, 5, WN, track=2)
    ngate(t, 7, WN, 3)
    ngate(t, 9, WN, 3)
    # MN8 (clock inverter, CLKB from CLK), W 0.5
    nmos(t, 13, 500)
    yt_clkb = nvia(t, 12, 500)
    to_vss(t, 14, 500)
    fgate(t, 13, 500, track=3)
    # PMOS: MP1 (N1 pull-up, gate N2) W 0.3, MP3 (N2 from N1) W 0.5, MP6 (CLKB) W 0.7
    pmos(t, 3, 300)
    pmos(t, 5, 500)
    pmos(t, 13, 700)
    pgate(t, 3, 4)
    ypt_n1 = pvia(t, 2)
    to_vdd(t, 4)
    ypt_n2 = pvia(t, 6)
    ypt_clkb = pvia(t, 12)
    to_vdd(t, 14)
    # channel
    hline(t, 1, 12, 1)
    tvia(t, 12, 1)                     # CLKB: gate of MN1
    tvia(t, 2, 2)
    hline(t, 2, 5, 2)                  # N1 -> gate of MN5/MP3
    tvia(t, 4, 3)
    hline(t, 4, 13, 3)                 # CLK: gates of MN3 and of the clock inverter
    tvia(t, 6, 4)
    tvia(t, 10, 4)
    hline(t, 3, 10, 4)                 # N2: MN5, MN3 fingers, MP3, gate of MP1
    t.m2_v(X(2), yt_n1 - hv, ypt_n1 + hv)
    t.m2_v(X(6), yt_n2a - hv, ypt_n2 + hv)
    t.m2_v(X(10), yt_n2b - hv, T[4] + hv)

    # ---------------- Metal2 columns between the halves (global y) ----------------
    c.rect("Metal2", X(0) - r.m2_width // 2, yb_d - hv, X(0) + r.m2_width // 2, HEIGHT - yt_d + hv)
    c.rect("Metal2", X(4) - r.m2_width // 2, T[1] - hv, X(4) + r.m2_width // 2, HEIGHT - T[3] + hv)
    c.rect("Metal2", X(8) - r.m2_width // 2, yb_x - hv, X(8) + r.m2_width // 2, HEIGHT - yt_x + hv)
    c.rect("Metal2", X(12) - r.m2_width // 2, T[1] - hv, X(12) + r.m2_width // 2, HEIGHT - yt_clkb + hv)

    # ---------------- pins (the specification, section 2.4) ----------------
    h1 = r.m1_width // 2
    c.pin("D", X(0) - h1, RAIL_HALF + r.m1_space, 560, yb_d + r.via1_size // 2 + r.via1_m1_endcap)
    c.pin("Q", X(14) - h1, RAIL_HALF + r.m1_space, 5320, yb_q + r.via1_size // 2 + r.via1_m1_endcap)
    c.pin("CLK", X(1) - r.cont_size // 2 - r.m1_cont_endcap, T[1] - h1,
          X(4) + r.via1_size // 2 + r.via1_m1_endcap, T[1] + h1)
