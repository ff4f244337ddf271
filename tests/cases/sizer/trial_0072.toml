# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 72
batch = 4
seed = 1
tier = 0
area_um2 = 7.4028
width_nm = 5970
height_nm = 1240
refused = "pfet_01v8_hvt W 1160 L 180 nm: on-current jumps 1.66 times from W 1160 L 180 to W 1160 L 185 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 335
l3 = 340
l4 = 150
l5 = 180
w3 = 900
w5 = 1160
