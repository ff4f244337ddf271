# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 9
batch = 0
seed = 1
tier = 0
area_um2 = 6.0222500000000005
width_nm = 5525
height_nm = 1090
refused = "pfet_01v8_hvt W 880 L 160 nm: on-current jumps 1.3 times from W 880 L 160 to W 880 L 155 nm at ff; pfet_01v8_hvt W 965 L 180 nm: on-current jumps 1.48 times from W 965 L 180 to W 965 L 185 nm at ss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 505
l1 = 200
l2 = 250
l3 = 160
l4 = 265
l5 = 180
w3 = 880
w5 = 965
