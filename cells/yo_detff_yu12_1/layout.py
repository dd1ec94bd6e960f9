"""Layout of yo_detff_yu12_1 (schematic: yo_detff_yu12_1.cdl), drawn with klayout.db
from the rule table on the double-height frame (the specification, sections 2-3).

Lower half: the path transparent while CLK is high (MN2, MN6/MP4, MP2), the
lower multiplexer device MN4 and the output inverter MN7/MP5.
Upper half, mirrored about the VDD rail: the path transparent while CLK is low
(MN1, MN5/MP3, MP1), the upper multiplexer device MN3 and the clock inverter MN8/MP6.
MN5, MN6, MN3 and MN4 are two fingers of 0.85 um each, MN7 two of 0.96 um.

Each half has an NMOS row next to its VSS rail, a PMOS row next to the VDD rail
and up to four Metal1 tracks between them (T1..T4, from the NMOS side). Devices
sit on columns k (x = X0 + k * S): even k are source/drain contacts, odd k gates.
GatPoly runs under the Metal1 tracks to the track of its contact. Nodes that must
pass other tracks get a Via1 and a vertical Metal2 line; D, CLK, X and CLKB
cross between the halves on the Metal2 columns k0, k4, k10 and k14.
The two halves are written out line by line rather than through one shared
function: their nets differ, and the fault patches of tests/cases/faults/
each change one line of one half.
"""
from yokededge.template import HEIGHT, NWELL, PSD_PMOS, PSD_PTAP_HALF, RAIL_HALF, ROW_H

WIDTH = 6720  # 14 sites
WN = 850      # NMOS row height: the widest NMOS finger


def draw(c):
    r = c.r
    S = r.m1_width + r.m1_space           # column step: Metal1 line pitch
    X0 = 320

    def X(k):
        return X0 + S * k

    y_nb = PSD_PTAP_HALF + r.psd_ngate_space                   # NMOS Activ bottom
    y_nt = y_nb + WN                                           # NMOS Activ top
    y_pt = PSD_PMOS[1] - r.psd_pgate_enc                       # PMOS Activ top
    nwell_gap = NWELL[0] - r.nwell_nactiv_space                # highest NMOS Activ top
    t1 = y_nt + r.cont_poly_activ_space + r.cont_size // 2     # first track
    pitch = r.via1_size + 2 * r.via1_m1_enc + r.m1_space
    T = {i: t1 + (i - 1) * pitch for i in (1, 2, 3, 4)}
    end = r.poly_endcap
    ext = r.cont_size // 2 + r.cont_activ_enc                  # Activ beyond a contact centre
    sd = r.poly_width // 2 + r.activ_ext                       # Activ beyond a gate centre
    band = r.cont_size + 2 * r.cont_activ_enc                  # PMOS contact band height

    def nmos(h, kg, w, top=None):
        top = top or y_nt
        h.activ(X(kg - 1) - ext, X(kg + 1) + ext, top - w, top)

    def pmos(h, kg, w):
        """PMOS contacts sit in a band at the top of the row; below it the Activ
        keeps only the drain/source extension, clear of the channel's pads."""
        h.activ(X(kg - 1) - ext, X(kg + 1) + ext, y_pt - band, y_pt)
        h.activ(X(kg) - sd, X(kg) + sd, y_pt - w, y_pt)

    def pmos_notch(h, kg, w):
        """Fill the notch between the lower parts of two PMOS two columns apart
        (kg and kg + 2), no deeper than the shallower one."""
        h.activ(X(kg) + sd, X(kg + 2) - sd, y_pt - w, y_pt)

    def ncont(h, k, w, top=None):
        top = top or y_nt
        return h.contacts(X(k), top - w, top)

    def pcont(h, k):
        return h.contacts(X(k), y_pt - band, y_pt)

    def nvia(h, k, w, top=None):
        """Via1 on the contact of an NMOS column nearest the channel; returns its y."""
        lo, hi = ncont(h, k, w, top)
        y = hi - r.m1_cont_endcap - r.cont_size // 2
        h.via1(X(k), y, m1_along_y=True)
        return y

    def pvia(h, k):
        lo, hi = pcont(h, k)
        y = lo + r.m1_cont_endcap + r.cont_size // 2
        h.via1(X(k), y, m1_along_y=True)
        return y

    def up_to(h, k, w, track):
        """NMOS contacts with their Metal1 carried up to a channel track."""
        lo, hi = ncont(h, k, w)
        h.m1_v(X(k), lo, T[track] + r.m1_width // 2)

    def to_vss(h, k, w, top=None):
        lo, hi = ncont(h, k, w, top)
        h.m1_v(X(k), 0, hi)

    def to_vdd(h, k):
        lo, hi = pcont(h, k)
        h.m1_v(X(k), lo, ROW_H)

    def ngate(h, kg, w, track, top=None):
        h.gate(X(kg), (top or y_nt) - w - end, T[track])
        h.poly_contact(X(kg), T[track])

    def pgate(h, kg, track):
        h.gate(X(kg), T[track], y_pt + end)
        h.poly_contact(X(kg), T[track])

    def fgate(h, kg, wn, track=None, top=None):
        h.gate(X(kg), (top or y_nt) - wn - end, y_pt + end)
        if track:
            h.poly_contact(X(kg), T[track])

    def hline(h, k1, k2, track):
        h.m1_h(X(k1), X(k2), T[track])

    def tvia(h, k, track):
        h.via1(X(k), T[track])

    # ---------------- lower half: transparent while CLK is high ----------------
    b = c.half(top=False)
    # MN2 (D -> N3, gate CLK), W 0.7
    nmos(b, 1, 700)
    ngate(b, 1, 700, 3)
    yb_d = nvia(b, 0, 700)
    yb_n3 = nvia(b, 2, 700)
    # MN6 (N4 from N3, two fingers) and MN4 (N4 -> X, gate CLKB, two fingers), W 0.85
    for kg in (5, 7, 9, 11):
        nmos(b, kg, WN)
    up_to(b, 4, WN, 1)
    to_vss(b, 6, WN)
    up_to(b, 8, WN, 1)
    yb_x = nvia(b, 10, WN)
    up_to(b, 12, WN, 1)
    fgate(b, 5, WN, track=2)
    ngate(b, 7, WN, 2)
    ngate(b, 9, WN, 3)
    ngate(b, 11, WN, 3)
    # MN7 (Q from X, two fingers), W 0.96: no track runs above it, so its row
    # reaches up to the NWell spacing rule
    wo = nwell_gap - y_nb
    for kg in (15, 17):
        nmos(b, kg, wo, top=nwell_gap)
    to_vss(b, 14, wo, top=nwell_gap)
    yb_q = nvia(b, 16, wo, top=nwell_gap)
    to_vss(b, 18, wo, top=nwell_gap)
    fgate(b, 15, wo, track=2, top=nwell_gap)
    ngate(b, 17, wo, 2, top=nwell_gap)
    # PMOS: MP2 (N3 pull-up, gate N4) W 0.5, MP4 (N4 from N3) W 0.65, MP5 (Q from X) W 0.4
    pmos(b, 3, 500)
    pmos(b, 5, 650)
    pmos_notch(b, 3, 500)
    pmos(b, 15, 400)
    pgate(b, 3, 1)
    yp_n3 = pvia(b, 2)
    to_vdd(b, 4)
    yp_n4 = pvia(b, 6)
    to_vdd(b, 14)
    yp_q = pvia(b, 16)
    # channel
    hline(b, 3, 12, 1)                 # N4: MN6 and MN4 fingers, gate of MP2
    tvia(b, 6, 1)                      # N4: MP4 through Metal2
    tvia(b, 2, 2)
    hline(b, 2, 7, 2)                  # N3 -> gates of MN6/MP4
    tvia(b, 10, 2)
    hline(b, 10, 17, 2)                # X -> gates of MN7/MP5
    hline(b, 1, 4, 3)
    tvia(b, 4, 3)                      # CLK -> Metal2 column k4
    hline(b, 9, 14, 3)
    tvia(b, 14, 3)                     # CLKB <- Metal2 column k14
    hv = r.via1_size // 2 + r.m2_via1_endcap
    b.m2_v(X(2), yb_n3 - hv, yp_n3 + hv)
    b.m2_v(X(6), T[1] - hv, yp_n4 + hv)
    b.m2_v(X(16), yb_q - hv, yp_q + hv)

    # ---------------- upper half: transparent while CLK is low ----------------
    t = c.half(top=True)
    # MN1 (D -> N1, gate CLKB), W 0.7
    nmos(t, 1, 700)
    ngate(t, 1, 700, 4)
    yt_d = nvia(t, 0, 700)
    yt_n1 = nvia(t, 2, 700)
    # MN5 (N2 from N1, two fingers) and MN3 (N2 -> X, gate CLK, two fingers), W 0.85
    for kg in (5, 7, 9, 11):
        nmos(t, kg, WN)
    up_to(t, 4, WN, 1)
    to_vss(t, 6, WN)
    up_to(t, 8, WN, 1)
    yt_x = nvia(t, 10, WN)
    up_to(t, 12, WN, 1)
    fgate(t, 5, WN, track=2)
    ngate(t, 7, WN, 2)
    ngate(t, 9, WN, 3)
    ngate(t, 11, WN, 3)
    # MN8 (clock inverter, CLKB from CLK), W 0.5
    nmos(t, 15, 500)
    yt_clkb = nvia(t, 14, 500)
    to_vss(t, 16, 500)
    fgate(t, 15, 500, track=3)
    # PMOS: MP1 (N1 pull-up, gate N2) W 0.5, MP3 (N2 from N1) W 0.65, MP6 (CLKB) W 0.7
    pmos(t, 3, 500)
    pmos(t, 5, 650)
    pmos_notch(t, 3, 500)
    pmos(t, 15, 700)
    pgate(t, 3, 1)
    ypt_n1 = pvia(t, 2)
    to_vdd(t, 4)
    ypt_n2 = pvia(t, 6)
    ypt_clkb = pvia(t, 14)
    to_vdd(t, 16)
    # channel
    hline(t, 3, 12, 1)                 # N2: MN5 and MN3 fingers, gate of MP1
    tvia(t, 6, 1)                      # N2: MP3 through Metal2
    tvia(t, 2, 2)
    hline(t, 2, 7, 2)                  # N1 -> gates of MN5/MP3
    tvia(t, 4, 3)
    hline(t, 4, 15, 3)                 # CLK: gates of MN3 and of the clock inverter
    hline(t, 1, 14, 4)
    tvia(t, 14, 4)                     # CLKB -> gate of MN1
    t.m2_v(X(2), yt_n1 - hv, ypt_n1 + hv)
    t.m2_v(X(6), T[1] - hv, ypt_n2 + hv)

    # ---------------- Metal2 columns between the halves (global y) ----------------
    w2 = r.m2_width // 2
    c.rect("Metal2", X(0) - w2, yb_d - hv, X(0) + w2, HEIGHT - yt_d + hv)       # D
    c.rect("Metal2", X(4) - w2, T[3] - hv, X(4) + w2, HEIGHT - T[3] + hv)       # CLK
    c.rect("Metal2", X(10) - w2, yb_x - hv, X(10) + w2, HEIGHT - yt_x + hv)     # X
    c.rect("Metal2", X(14) - w2, T[3] - hv, X(14) + w2, HEIGHT - yt_clkb + hv)  # CLKB

    # ---------------- pins (the specification, section 2.4) ----------------
    h1 = r.m1_width // 2
    top_of_via = r.via1_size // 2 + r.via1_m1_endcap
    c.pin("D", X(0) - h1, RAIL_HALF + r.m1_space, 560, yb_d + top_of_via)
    c.pin("Q", X(16) - h1, RAIL_HALF + r.m1_space, X(16) + h1, yb_q + top_of_via)
    c.pin("CLK", X(1) - r.cont_size // 2 - r.m1_cont_endcap, T[3] - h1,
          X(4) + r.via1_size // 2 + r.via1_m1_endcap, T[3] + h1)
