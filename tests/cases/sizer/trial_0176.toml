# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 176
batch = 11
seed = 1
tier = 0
area_um2 = 4.955500000000001
width_nm = 4505
height_nm = 1100
refused = "nfet_01v8 W 505 L 185 nm: on-current jumps 1.26 times from W 505 L 185 to W 505 L 180 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 505
l1 = 185
l2 = 260
l3 = 275
l4 = 175
l5 = 195
w3 = 480
w5 = 565
