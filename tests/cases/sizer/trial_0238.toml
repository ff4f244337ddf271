# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 238
batch = 14
seed = 1
tier = 0
area_um2 = 6.2049
width_nm = 5590
height_nm = 1110
refused = "pfet_01v8_hvt W 1035 L 155 nm: on-current jumps 1.36 times from W 1035 L 155 to W 1035 L 150 nm at ff"

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 260
l3 = 285
l4 = 270
l5 = 155
w3 = 555
w5 = 1035
