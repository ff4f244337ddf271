# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 20
batch = 1
seed = 1
tier = 0
area_um2 = 6.369000000000001
width_nm = 5790
height_nm = 1100
refused = "pfet_01v8_hvt W 895 L 150 nm: on-current jumps 1.38 times from W 895 L 150 to W 895 L 155 nm at ff"

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 315
l2 = 180
l3 = 150
l4 = 160
l5 = 245
w3 = 895
w5 = 865
