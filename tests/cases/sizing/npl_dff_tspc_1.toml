# Hand seed of npl_dff_tspc_1, where its sizing loop starts. The cell has far more speed than its
# overhead row needs (283 ps at the slow corner, extracted, with every stack about twice an inverter),
# so the seed starts near the floor: the second stage a little wider than the third, so that y falls
# before qb has dipped far (the Q glitch while 0 repeats), and Q's inverter at 0.70 and 0.45 um.
cell = "npl_dff_tspc_1"

[group.in_p]
w = 0.450

[group.in_clk_p]
w = 0.450

[group.in_n]
w = 0.300

[group.pre_p]
w = 0.300

[group.eval_n]
w = 0.500

[group.eval_clk_n]
w = 0.500

[group.out_p]
w = 0.300

[group.out_clk_n]
w = 0.300

[group.out_n]
w = 0.300

[group.q_p]
w = 0.700

[group.q_n]
w = 0.450
