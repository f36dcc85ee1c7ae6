from ...spec import Schema

LVT_MIRRORS = ("pfet_01v8_lvt",)

SCHEMA = Schema(
    ports=("vdd", "vss", "pgood"),
    devices={
        # core: mirrors, the pnp pair 1 to 8, the PTAT resistor, the pair beside the pnp and the output resistor
        "M_p1": LVT_MIRRORS,
        "M_p2": LVT_MIRRORS,
        "M_p3": LVT_MIRRORS,
        "Q_1": ("pnp_05v5_W0p68L0p68",),
        "Q_2": ("pnp_05v5_W0p68L0p68",),
        "R_1": ("res_xhigh_po",),
        "R_2a": ("res_xhigh_po",),
        "R_2b": ("res_xhigh_po",),
        "R_3": ("res_xhigh_po",),
        # core amplifier
        "M_a1": ("nfet_01v8",),
        "M_a2": ("nfet_01v8",),
        "M_l1": LVT_MIRRORS,
        "M_l2": LVT_MIRRORS,
        "R_at": ("res_xhigh_po",),
        "C_c": ("pfet_01v8_lvt",),
        # start-up, held by ref, and the dropout detector
        "M_ku": ("pfet_01v8",),
        "M_kd": ("nfet_01v8",),
        "M_s": ("nfet_01v8",),
        "M_du": LVT_MIRRORS,
        "M_dd": ("nfet_01v8",),
        # divider, its compensating capacitor and the hysteresis switch
        "R_top": ("res_xhigh_po",),
        "R_bot": ("res_xhigh_po",),
        "R_sw": ("res_xhigh_po",),
        "M_h": ("nfet_01v8",),
        "C_top": ("cap_mim_m3_1",),
        # comparator
        "M_c1": ("nfet_01v8",),
        "M_c2": ("nfet_01v8",),
        "M_cl1": LVT_MIRRORS,
        "M_cl2": LVT_MIRRORS,
        "R_ct": ("res_xhigh_po",),
        # output stage, its leakage pull-down, the stall detector and the three keepers, its delay, and the two
        # inverters
        "M_o1": LVT_MIRRORS,
        "M_o2": ("nfet_01v8",),
        "M_qr": ("nfet_01v8",),
        "M_qd": ("nfet_01v8",),
        "M_ol": LVT_MIRRORS,
        "M_zu": ("pfet_01v8",),
        "M_zd": ("nfet_01v8",),
        "M_qz": ("nfet_01v8",),
        "C_o": ("nfet_01v8",),
        "M_i1": ("pfet_01v8",),
        "M_i2": ("nfet_01v8",),
        "M_i3": ("pfet_01v8",),
        "M_i4": ("nfet_01v8_lvt",),
    },
    target=("v_trip_v", "hysteresis_mv"),
    replicas=(("M_p2", "M_p1"), ("M_p3", "M_p1"), ("M_a2", "M_a1"), ("M_l2", "M_l1"), ("M_c2", "M_c1"),
              ("M_cl2", "M_cl1"), ("R_2b", "R_2a"), ("R_bot", "R_top"), ("R_sw", "R_top")),
    same_stack=(("M_p2", "M_p1"), ("M_p3", "M_p1"), ("M_o1", "M_p1"), ("M_du", "M_p1"), ("M_l2", "M_l1"),
                ("M_cl2", "M_cl1"), ("R_2b", "R_2a")),
)
