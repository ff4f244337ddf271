# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 285
batch = 17
seed = 1
tier = 0
area_um2 = 5.3508000000000004
width_nm = 5145
height_nm = 1040
refused = "nfet_01v8 W 425 L 185 nm: on-current jumps 1.59 times from W 425 L 185 to W 425 L 180 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 425
l1 = 185
l2 = 260
l3 = 215
l4 = 190
l5 = 200
w3 = 810
w5 = 1035
