# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 91
batch = 5
seed = 1
tier = 0
area_um2 = 7.3632
width_nm = 6240
height_nm = 1180
refused = "pfet_01v8_hvt W 1160 L 180 nm: on-current jumps 1.66 times from W 1160 L 180 to W 1160 L 185 nm at ss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 275
l2 = 310
l3 = 275
l4 = 310
l5 = 180
w3 = 950
w5 = 1160
