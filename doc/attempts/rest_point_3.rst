Rest point, attempt 3: the pfet sink at 0.42/1
==============================================

The sink of attempt 2 was drawn 0.42/1, so that its channel adds less at the ff corners. Each run was laid out, extracted and simulated with ``signoff sim signoff/lif_neuron.toml rest rate --corner fs_hot,sf_hot,ss_hot,ff_hot --samples 30``, with 18 units of M_ST and the rest sweep as a bench of its own.

The net current above V_sw/2 was negative in all 120 samples at fs_hot, ss_hot, ff_hot and sf_hot (fs_hot -0.031 to -0.002 pA, ss_hot -0.058 to -0.017 pA), but the ratio reached 12.23 at ff_hot and 12.80 at sf_hot. Not kept.
