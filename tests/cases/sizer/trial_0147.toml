# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 147
batch = 9
seed = 1
tier = 0
area_um2 = 6.7280999999999995
width_nm = 5470
height_nm = 1230
refused = "pfet_01v8_hvt W 1020 L 180 nm: on-current jumps 1.9 times from W 1020 L 180 to W 1020 L 185 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 345
l2 = 325
l3 = 215
l4 = 285
l5 = 180
w3 = 640
w5 = 1020
