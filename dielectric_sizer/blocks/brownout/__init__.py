from ...spec import Schema

LVT_MIRRORS = ("pfet_01v8_lvt",)

SCHEMA = Schema(
    ports=("vdd", "vss", "pgood"),
    devices={
        # core: mirrors, the pnp pair 1 to 8, the PTAT resistor and the scaled bandgap branch
        "M_p1": LVT_MIRRORS,
        "M_p2": LVT_MIRRORS,
        "M_p3": LVT_MIRRORS,
        "Q_1": ("pnp_05v5_W0p68L0p68",),
        "Q_2": ("pnp_05v5_W0p68L0p68",),
        "Q_3": ("pnp_05v5_W0p68L0p68",),
        "R_1": ("res_xhigh_po",),
        "R_4": ("res_xhigh_po",),
        "R_5": ("res_xhigh_po",),
        # core amplifier and its bias copy
        "M_a1": ("nfet_01v8",),
        "M_a2": ("nfet_01v8",),
        "M_l1": LVT_MIRRORS,
        "M_l2": LVT_MIRRORS,
        "R_at": ("res_xhigh_po",),
        "M_p4": LVT_MIRRORS,
        "M_nb": ("nfet_01v8",),
        # start-up and its detector
        "M_p6": LVT_MIRRORS,
        "M_k1": ("nfet_01v8",),
        "M_k2": ("nfet_01v8",),
        "M_k3": ("nfet_01v8",),
        "M_k4": ("nfet_01v8",),
        "M_k5": ("nfet_01v8",),
        "M_k6": ("nfet_01v8",),
        "M_s2": ("pfet_01v8",),
        "M_s1": ("nfet_01v8",),
        # divider and hysteresis switch
        "R_top": ("res_xhigh_po",),
        "R_bot": ("res_xhigh_po",),
        "R_sw": ("res_xhigh_po",),
        "M_h": ("nfet_01v8",),
        # comparator
        "M_c1": ("nfet_01v8",),
        "M_c2": ("nfet_01v8",),
        "M_cl1": LVT_MIRRORS,
        "M_cl2": LVT_MIRRORS,
        "R_ct": ("res_xhigh_po",),
        # output stage, its keeper and its delay, and the two inverters
        "M_o1": LVT_MIRRORS,
        "M_o2": ("nfet_01v8",),
        "M_q2": ("pfet_01v8",),
        "M_q1": ("nfet_01v8",),
        "C_o": ("nfet_01v8",),
        "M_i1": ("pfet_01v8_lvt",),
        "M_i2": ("nfet_01v8",),
        "M_i3": ("pfet_01v8",),
        "M_i4": ("nfet_01v8",),
    },
    target=("v_trip_v", "hysteresis_mv", "v_ref_v"),
    replicas=(("M_p2", "M_p1"), ("M_p3", "M_p1"), ("M_a2", "M_a1"), ("M_l2", "M_l1"), ("M_c2", "M_c1"),
              ("M_cl2", "M_cl1"), ("R_bot", "R_top"), ("R_sw", "R_top"), ("M_k2", "M_k1"), ("M_k3", "M_k1"),
              ("M_k4", "M_k1"), ("M_k5", "M_k1"), ("M_k6", "M_k1")),
)
