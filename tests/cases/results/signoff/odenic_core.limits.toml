kind = "analog"

[[spec]]
name = "l_100m_core"
figure = "zin.l_100m_nh"
min = -75
max = -25
unit = "nH"
cell = "odenic_core"
