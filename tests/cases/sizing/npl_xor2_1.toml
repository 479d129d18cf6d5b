# Hand seed of npl_xor2_1, where the sizing loop of doc/shrink.rst started; the layout tests pin
# drawn outcomes to these widths
cell = "npl_xor2_1"

[group.nor_p]
w = 1.240

[group.nor_n]
w = 0.750

[group.aoi_p_in]
fingers = 2
w = 1.240

[group.aoi_p_n1]
w = 1.240

[group.aoi_n_out]
fingers = 2
w = 0.420

[group.aoi_n_in]
fingers = 2
w = 0.730

[group.aoi_n_n1]
w = 0.960
