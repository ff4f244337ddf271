# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 4
batch = 0
seed = 1
tier = 0
area_um2 = 5.08
width_nm = 5080
height_nm = 1000
refused = "nfet_01v8_lvt W 420 L 180 nm: on-current jumps 1.28 times from W 420 L 180 to W 420 L 185 nm at ss; nfet_01v8_lvt W 420 L 185 nm: on-current jumps 1.28 times from W 420 L 185 to W 420 L 180 nm at ss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 420
l1 = 210
l2 = 180
l3 = 165
l4 = 185
l5 = 220
w3 = 730
w5 = 840
