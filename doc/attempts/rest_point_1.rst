Rest point, attempt 1: M_J longer
=================================

M_J was drawn 2.52/2.0 in place of 2.52/0.5, the same drain with less channel current into mem. Each run was laid out, extracted and simulated with ``signoff sim signoff/lif_neuron.toml rest rate --corner fs_hot,sf_hot,ss_hot,ff_hot --samples 30``, with 18 units of M_ST and the rest sweep as a bench of its own.

On the extracted netlist the net current into mem above V_sw/2 read +0.052 pA at fs_hot and +0.031 pA at ss_hot, against +0.057 pA and +0.032 pA before, and the ratio over 30 samples ran from 10.18 to 11.08 at ff_hot and from 9.80 to 11.26 at sf_hot. M_J feeds mem through its drain junction, whose leakage is the same at fs and sf, so the longer channel changed nothing of note. Not kept.
