# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 74
batch = 4
seed = 1
tier = 0
area_um2 = 7.5706500000000005
width_nm = 6155
height_nm = 1230
refused = "pfet_01v8_hvt W 1160 L 180 nm: on-current jumps 1.66 times from W 1160 L 180 to W 1160 L 185 nm at ss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 290
l2 = 325
l3 = 340
l4 = 275
l5 = 180
w3 = 845
w5 = 1160
