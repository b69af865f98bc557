kind = "models"

[[spec]]
name = "l_100m"
figure = "zin.l_100m_nh"
min = -75
max = -25
unit = "nH"

[[spec]]
name = "l_100m_mismatch"
figure = "zin.l_100m_nh"
min = -75
max = -25
unit = "nH"
samples = 2
corners = ["tt", "ff_hot"]

[[spec]]
name = "por_100us"
figure = "por_100us.settle_us"
max = 2
unit = "us"

[[spec]]
name = "noise"
figure = "noise.vn_100m_nv"
max = 5
unit = "nV/rtHz"
corners = ["tt"]
stretch = true

[[spec]]
name = "l_sigma"
figure = "zin.l_100m_nh"
max = 0.05
samples = 30
statistic = "sigma/mean"
stretch = true
