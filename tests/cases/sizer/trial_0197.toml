# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 197
batch = 12
seed = 1
tier = 2
area_um2 = 6.01125
width_nm = 5725
height_nm = 1050
deck = 1
place = 0
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 720
l1 = 185
l2 = 150
l3 = 260
l4 = 190
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.3004390414963
misses = 0
mean = 459.28501187246303
sigma = 9.303104229198478

[screen.rows."hold_snm1@ss"]
worst = 207.64047648759924
misses = 0
mean = 231.25219931535858
sigma = 9.041070660935366

[screen.rows."read_held0@ss"]
worst = 799.9996420387425
misses = 0
mean = 799.999797336025
sigma = 6.273928616770911e-05

[screen.rows."read_held1@ss"]
worst = 799.153598185809
misses = 0
mean = 799.4667986171846
sigma = 0.14633742741703445

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.9371213762703725
sigma = 19.823801180489358

[screen.rows."write_t1@ss"]
worst = 0.855350408511157
misses = 0
mean = 0.7761463972092889
sigma = 0.042506633244276615

[screen.rows."halfselect_held1@ss"]
worst = 799.1535982442766
misses = 0
mean = 799.4667986531011
sigma = 0.14633742705721114

[screen.rows."halfselect_duty@ss"]
worst = 0.9980230638757348
misses = 0
mean = 0.999423242174089
sigma = 0.0005185479508550987
edge = 0.9978675983215236

[screen.rows."write_read_16x2@ss"]
worst = 73.97330081443016
misses = 1
mean = 397.7288518365822
sigma = 69.6198781941334

[violations]
hold_snm0 = -3.09772626854564
hold_snm1 = -0.495481983600273
read_held0 = -7.999954646568782
read_held1 = -7.965865258245758
write_t0 = -0.9721905974992382
write_t1 = -0.982380181992564
halfselect_held1 = -7.965865258305954
halfselect_duty = -0.5731443659812208
write_read_16x2 = -2.967074834524846

[nominal]

[nominal.tt]
write0_ns = 0.5174381681703721
write0_margin_mv = 415.52016675701634
write0_held_mv = 799.9997231765167
write1_ns = 0.6411014481899713
write1_margin_mv = 426.8793766450838
write1_held_mv = 799.8239012720779
margin_mv = 415.52016675701634
read0_ns = 3.7447083280428046
read_held0_mv = 799.9997231846177
read_q0_mv = 49.68993227477795
read_held1_mv = 799.8239012453753
read_q1_mv = 799.9999761663041
halfselect_qb_mv = 91.8307675044884
halfselect_duty_max = 0.999306277371943
halfselect_held1_mv = 799.8239012641437
snm0_mv = 464.8449402562449
snm1_mv = 226.66164667043844
leak_q1_pa = 0.028330800224470813
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.9182533193194706

[nominal.ss]
write0_ns = 0.8209463267857036
write0_margin_mv = 413.8518323942063
write0_held_mv = 799.9997854293478
write1_ns = 0.75574520744658
write1_margin_mv = 426.24616259251815
write1_held_mv = 799.5438888901309
margin_mv = 413.8518323942063
read0_ns = 6.892238267805936
read_held0_mv = 799.9997854352077
read_q0_mv = 42.31047453205636
read_held1_mv = 799.5438886410993
read_q1_mv = 799.9999619367418
halfselect_qb_mv = 89.44939215954112
halfselect_duty_max = 0.9996339669451118
halfselect_held1_mv = 799.5438886679947
snm0_mv = 458.3259142462252
snm1_mv = 233.43540269597386
leak_q1_pa = 0.01862460080248483
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.824612309905643

[nominal.ff]
write0_ns = 0.3490344432614325
write0_margin_mv = 415.5857727070205
write0_held_mv = 799.9996197019992
write1_ns = 0.5879761589894343
write1_margin_mv = 410.8051148176771
write1_held_mv = 799.8066462035927
margin_mv = 410.8051148176771
read0_ns = 2.377603421174314
read_held0_mv = 799.9996197149976
read_q0_mv = 59.24120990335483
read_held1_mv = 799.8066462122315
read_q1_mv = 799.999983354027
halfselect_qb_mv = 95.80054707089135
halfselect_duty_max = 0.998630297370255
halfselect_held1_mv = 799.8066462263617
snm0_mv = 466.8321104436973
snm1_mv = 209.79065700697655
leak_q1_pa = 0.04633853353990761
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.14583636631305216

[nominal.sf]
write0_ns = 0.24685738631950827
write0_margin_mv = 415.5401398974649
write0_held_mv = 799.9954645362789
write1_ns = 0.5623913381730716
write1_margin_mv = 426.27749945782625
write1_held_mv = 799.9669131360793
margin_mv = 415.5401398974649
read0_ns = 2.210243378656955
read_held0_mv = 799.9954646568782
read_q0_mv = 41.75223292309663
read_held1_mv = 799.9669128522925
read_q1_mv = 799.999410796526
halfselect_qb_mv = 91.9591175221991
halfselect_duty_max = 0.9981052968651056
halfselect_held1_mv = 799.9669134478517
snm0_mv = 369.772626854564
snm1_mv = 203.2485746085379
leak_q1_pa = 0.159704889697218
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.29615644871091995

[nominal.fs]
write0_ns = 1.3904701250380889
write0_margin_mv = 407.07860788095155
write0_held_mv = 799.9999831827579
write1_ns = 0.8809909003717991
write1_margin_mv = 396.7074834524846
write1_held_mv = 796.5865210874807
margin_mv = 396.7074834524846
read0_ns = 10.63708027486264
read_held0_mv = 799.9999831829757
read_q0_mv = 37.50053892079487
read_held1_mv = 796.5865258245758
read_q1_mv = 799.9999983259544
halfselect_qb_mv = 115.22071033210342
halfselect_duty_max = 0.9692144365981221
halfselect_held1_mv = 796.5865258305954
snm0_mv = 423.35525591567756
snm1_mv = 109.5481983600273
leak_q1_pa = 0.013454700610639919
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05766300641991576

[fault_snm1_mv]
tt = 123.71688194906396
ss = 159.11793581564643
ff = 81.82813123937433
sf = 190.78199637736915
fs = 2.1380474990870623e-07
