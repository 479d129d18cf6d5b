# Hand seed of npl_dff_c2mos_1, where its sizing loop starts. The master's stacks are the widest (D
# passes two devices in series into m), the slave's about twice an inverter, and Q's inverter is full
# height as in npl_dff_tg_1.
cell = "npl_dff_c2mos_1"

[group.clk_p]
w = 0.600

[group.clk_n]
w = 0.400

[group.d_p]
w = 0.600

[group.d_n]
w = 0.400

[group.m_p]
w = 1.240

[group.mc_p]
w = 1.240

[group.mc_n]
w = 0.800

[group.m_n]
w = 0.800

[group.s_p]
w = 0.900

[group.sc_p]
w = 0.900

[group.sc_n]
w = 0.600

[group.s_n]
w = 0.600

[group.q_p]
w = 1.240

[group.q_n]
w = 0.960
