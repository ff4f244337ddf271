# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 304
batch = 19
seed = 1
tier = 0
area_um2 = 6.292
width_nm = 6050
height_nm = 1040
refused = "pfet_01v8_hvt W 1035 L 185 nm: on-current jumps 1.86 times from W 1035 L 185 to W 1035 L 180 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 780
l1 = 185
l2 = 275
l3 = 200
l4 = 215
l5 = 185
w3 = 1005
w5 = 1035
