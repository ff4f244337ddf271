# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 163
batch = 10
seed = 1
tier = 0
area_um2 = 6.64815
width_nm = 5405
height_nm = 1230
refused = "pfet_01v8_hvt W 1050 L 180 nm: on-current jumps 1.83 times from W 1050 L 180 to W 1050 L 185 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 335
l5 = 180
w3 = 445
w5 = 1050
