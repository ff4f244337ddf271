# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 11
batch = 0
seed = 1
tier = 0
area_um2 = 6.683599999999999
width_nm = 5390
height_nm = 1240
refused = "pfet_01v8_hvt W 1005 L 180 nm: on-current jumps 1.3 times from W 1005 L 180 to W 1000 L 180 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 475
l1 = 315
l2 = 230
l3 = 180
l4 = 340
l5 = 220
w3 = 1005
w5 = 985
