# Written by doc/plots/collect.py from tests/cases/plots/spec
corners = "tt ss_hot"
gain_corners = "tt ss_hot"
offset_corner = "tt"
gain_min = 66
gain_stretch = 74
sigma_max = 2.5
gain_vdd = 1.08
offset_samples = 3
gain_samples = 3
