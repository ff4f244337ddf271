# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 256
batch = 16
seed = 1
tier = 0
area_um2 = 7.2125
width_nm = 5770
height_nm = 1250
refused = "pfet_01v8_hvt W 1050 L 150 nm: on-current jumps 1.36 times from W 1050 L 150 to W 1050 L 155 nm at ff"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 345
l5 = 150
w3 = 810
w5 = 1050
