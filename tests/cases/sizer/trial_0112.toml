# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 112
batch = 7
seed = 1
tier = 0
area_um2 = 6.80355
width_nm = 5815
height_nm = 1170
refused = "pfet_01v8_hvt W 1025 L 180 nm: on-current jumps 1.89 times from W 1025 L 180 to W 1025 L 185 nm at ss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 345
l2 = 260
l3 = 215
l4 = 285
l5 = 180
w3 = 640
w5 = 1025
