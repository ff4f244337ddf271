# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 194
batch = 12
seed = 1
tier = 0
area_um2 = 5.1504
width_nm = 4640
height_nm = 1110
refused = "nfet_01v8 W 505 L 185 nm: on-current jumps 1.26 times from W 505 L 185 to W 505 L 180 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 505
l1 = 185
l2 = 310
l3 = 235
l4 = 160
l5 = 195
w3 = 470
w5 = 710
