# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 235
batch = 14
seed = 1
tier = 0
area_um2 = 5.4064000000000005
width_nm = 4960
height_nm = 1090
refused = "nfet_01v8 W 490 L 185 nm: on-current jumps 1.31 times from W 490 L 185 to W 490 L 180 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 490
l1 = 185
l2 = 310
l3 = 200
l4 = 265
l5 = 350
w3 = 470
w5 = 1060
