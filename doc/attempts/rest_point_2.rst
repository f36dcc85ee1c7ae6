Rest point, attempt 2: a pfet sink of 0.42/0.5
==============================================

A pfet_01v8 of 0.42/0.5 was added in a well of its own on mem, with gate, source and well on mem and drain on vss, so that its drain junction and its off current sink from mem, the latter most at the fast-pfet corners. Each run was laid out, extracted and simulated with ``signoff sim signoff/lif_neuron.toml rest rate --corner fs_hot,sf_hot,ss_hot,ff_hot --samples 30``, with 18 units of M_ST and the rest sweep as a bench of its own.

The net current above V_sw/2 read -0.075 pA at fs_hot (-0.137 to -0.048 pA over 30 samples), -0.036 pA at ss_hot, -0.177 pA at ff_hot and -0.160 pA at sf_hot, but integration_ratio_mc at ff_hot reached 12.05 (10.90 to 12.05) and at sf_hot 11.95. Not kept, because the ratio fails.
