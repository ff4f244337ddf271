# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 98
batch = 6
seed = 1
tier = 0
area_um2 = 6.738
width_nm = 5615
height_nm = 1200
refused = "pfet_01v8_hvt W 1045 L 180 nm: on-current jumps 1.84 times from W 1045 L 180 to W 1045 L 185 nm at ss"

[point]
left_type = "nfet_01v8"
w_left = 740
l1 = 305
l2 = 335
l3 = 220
l4 = 285
l5 = 180
w3 = 640
w5 = 1045
