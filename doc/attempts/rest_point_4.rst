Rest point, attempt 4: M_J of 1.26 um
=====================================

M_J was narrowed to 1.26 um, the tool's choice when its leakage budget held the rest point at every corner. Each run was laid out, extracted and simulated with ``signoff sim signoff/lif_neuron.toml rest rate --corner fs_hot,sf_hot,ss_hot,ff_hot --samples 30``, with 18 units of M_ST and the rest sweep as a bench of its own.

The net current above V_sw/2 was negative in all 120 samples at the four hot corners (fs_hot -0.038 to -0.014 pA, ss_hot -0.072 to -0.038 pA), but the ratio reached 12.24 at ff_hot and 12.81 at sf_hot. Not kept.
