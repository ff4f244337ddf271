# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 182
batch = 11
seed = 1
tier = 0
area_um2 = 6.7896
width_nm = 5520
height_nm = 1230
refused = "pfet_01v8_hvt W 1140 L 180 nm: on-current jumps 1.69 times from W 1140 L 180 to W 1140 L 185 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 280
l2 = 170
l3 = 215
l4 = 335
l5 = 180
w3 = 470
w5 = 1140
