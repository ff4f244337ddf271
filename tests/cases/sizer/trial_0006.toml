# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 6
batch = 0
seed = 1
tier = 0
area_um2 = 6.6185
width_nm = 5425
height_nm = 1220
refused = "pfet_01v8_hvt W 1105 L 155 nm: on-current jumps 1.33 times from W 1105 L 155 to W 1105 L 150 nm at ff"

[point]
left_type = "nfet_01v8_lvt"
w_left = 550
l1 = 290
l2 = 325
l3 = 330
l4 = 165
l5 = 155
w3 = 550
w5 = 1105
