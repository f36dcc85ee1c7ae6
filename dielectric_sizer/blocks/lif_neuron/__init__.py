from ...spec import Schema

SCHEMA = Schema(
    ports=("vdd", "vss", "mem", "na", "k"),
    devices={
        "C_mem": ("cap_mim_m3_1",),
        "M_p1": ("pfet_01v8", "pfet_01v8_lvt"),
        "M_n1": ("nfet_01v8",),
        "M_Na": ("pfet_01v8",),
        "M_Nk": ("pfet_01v8",),
        "M_yp": ("pfet_01v8",),
        "M_yn": ("nfet_01v8",),
        "M_zp": ("pfet_01v8", "pfet_01v8_lvt"),
        "M_zn": ("nfet_01v8",),
        "M_bp": ("pfet_01v8", "pfet_01v8_lvt"),
        "M_bn": ("nfet_01v8",),
        "M_p2": ("pfet_01v8",),
        "M_n2": ("nfet_01v8",),
        "M_ST": ("nfet_01v8",),
        "M_K": ("nfet_01v8",),
        "M_C": ("nfet_01v8",),
        "M_J": ("pfet_01v8",),
        "C_k": ("pfet_01v8",),
    },
    target=("t_int_1p_ms", "v_sw_v", "drive_pa", "drive_min_pa", "refractory_ms", "reset_strength",
            "leak_min_pa", "leak_max_pa", "area_um2"),
    target_names=("drive_corners", "reset_corners", "refractory_corners"),
    # M_ST and M_C use the unit device of M_K to track it over the corners, and M_C its stack too, so that
    # the off current it feeds mem matches what M_K drains
    replicas=(("M_ST", "M_K"), ("M_C", "M_K")),
    same_stack=(("M_C", "M_K"),),
)

# C_k's plate reaches this far past the capm of C_mem on every side, in um
PLATE_MARGIN = 0.1
