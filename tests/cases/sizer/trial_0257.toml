# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 257
batch = 16
seed = 1
tier = 2
area_um2 = 5.8604
width_nm = 5635
height_nm = 1040
deck = 0
place = 0

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 185
l2 = 260
l3 = 215
l4 = 195
l5 = 195
w3 = 470
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 444.7130751010048
misses = 0
mean = 460.30031153395277
sigma = 8.722827075245027

[screen.rows."hold_snm1@ss"]
worst = 217.56729557695033
misses = 0
mean = 231.12124584918402
sigma = 7.555788875202712

[screen.rows."read_held0@ss"]
worst = 799.9996807416065
misses = 0
mean = 799.9997893931586
sigma = 5.305937289516705e-05

[screen.rows."read_held1@ss"]
worst = 799.2564222900365
misses = 0
mean = 799.5469482236675
sigma = 0.11412527358278414

[screen.rows."write_t0@ss"]
worst = 0.4188139928877952
misses = 0
mean = 0.3840549059604943
sigma = 0.019016549211955287

[screen.rows."write_t1@ss"]
worst = 0.7415206234791043
misses = 0
mean = 0.6903879684487132
sigma = 0.021436635586529192

[screen.rows."halfselect_held1@ss"]
worst = 799.2564223777123
misses = 0
mean = 799.5469483269042
sigma = 0.11412527458549998

[screen.rows."halfselect_duty@ss"]
worst = 0.998855834826827
misses = 0
mean = 0.9995226916313792
sigma = 0.0003056439881903341
edge = 0.9986057596668082

[screen.rows."write_read_16x2@ss"]
worst = 417.65448589326354
misses = 0
mean = 417.9024979584389
sigma = 0.1422915618880036
read0_ns_mean = 2.5360437065108967
read0_ns_sigma = 0.8130734678037796
edge = 4.975264109922236

[violations]
hold_snm0 = -3.1860530847836435
hold_snm1 = -0.41980012789449417
read_held0 = -7.999960112898296
read_held1 = -7.962316681803814
write_t0 = -0.9909393746212182
write_t1 = -0.98510638742327
halfselect_held1 = -7.96231668236912
halfselect_duty = -0.48925833491980986
write_read_16x2 = -2.9593253720822976

[nominal]

[nominal.tt]
write0_ns = 0.2616283453418333
write0_margin_mv = 418.44265937603507
write0_held_mv = 799.9997500070084
write1_ns = 0.6085609406632813
write1_margin_mv = 425.69786009940435
write1_held_mv = 799.8235924914668
margin_mv = 418.44265937603507
read0_ns = 1.5181301882488185
read_held0_mv = 799.9997500199192
read_q0_mv = 67.8861861765491
read_held1_mv = 799.8235922915119
read_q1_mv = 799.9997481246796
halfselect_qb_mv = 90.52685431869963
halfselect_duty_max = 0.9988447315990925
halfselect_held1_mv = 799.823592459593
snm0_mv = 471.01960597913603
snm1_mv = 217.62064485891426
leak_q1_pa = 0.3948576848691561
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 12.79734394470311

[nominal.ss]
write0_ns = 0.38176885354064183
write0_margin_mv = 417.9216222162495
write0_held_mv = 799.9998034220246
write1_ns = 0.6864926550581032
write1_margin_mv = 425.1882779860451
write1_held_mv = 799.5553545644789
margin_mv = 417.9216222162495
read0_ns = 2.2280778892169195
read_held0_mv = 799.9998034316275
read_q0_mv = 59.330909328846055
read_held1_mv = 799.5553543657447
read_q1_mv = 799.9998531282413
halfselect_qb_mv = 88.25236385397972
halfselect_duty_max = 0.9996371548622847
halfselect_held1_mv = 799.5553544642863
snm0_mv = 461.61322113511187
snm1_mv = 230.90602497398862
leak_q1_pa = 0.09355377871474227
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 14.188392964674648

[nominal.ff]
write0_ns = 0.17950698005610377
write0_margin_mv = 417.14037441048555
write0_held_mv = 799.9996610202757
write1_ns = 0.5517085080886375
write1_margin_mv = 409.8147987285128
write1_held_mv = 799.7954194902926
margin_mv = 409.8147987285128
read0_ns = 1.13195764215952
read_held0_mv = 799.9996610387409
read_q0_mv = 75.35392452197706
read_held1_mv = 799.7954192021169
read_q1_mv = 799.9995478317783
halfselect_qb_mv = 94.21075327818119
halfselect_duty_max = 0.9979228070005774
halfselect_held1_mv = 799.7954194999016
snm0_mv = 476.84754294900125
snm1_mv = 196.38840687254927
leak_q1_pa = 1.6832545963628085
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 5.29752918706164

[nominal.sf]
write0_ns = 0.15076677487610723
write0_margin_mv = 416.8321332576081
write0_held_mv = 799.9960112523773
write1_ns = 0.5268145271477209
write1_margin_mv = 424.9441030409275
write1_held_mv = 799.9601854281515
margin_mv = 416.8321332576081
read0_ns = 0.9467730857056296
read_held0_mv = 799.9960112898295
read_q0_mv = 25.37824456565822
read_held1_mv = 799.9601809057774
read_q1_mv = 799.9924944346468
halfselect_qb_mv = 90.58565765765773
halfselect_duty_max = 0.9959635324776173
halfselect_held1_mv = 799.9601865402287
snm0_mv = 378.60530847836435
snm1_mv = 179.64122569613187
leak_q1_pa = 2.52730598086651
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 4.686655982420529

[nominal.fs]
write0_ns = 0.4530312689390943
write0_margin_mv = 415.4058583674572
write0_held_mv = 799.9999840451959
write1_ns = 0.7446806288365053
write1_margin_mv = 395.93253720822975
write1_held_mv = 796.2316683850316
margin_mv = 395.93253720822975
read0_ns = 2.702891979111129
read_held0_mv = 799.9999840458522
read_q0_mv = 66.901266830596
read_held1_mv = 796.2316681803813
read_q1_mv = 799.9999888535606
halfselect_qb_mv = 121.65226337448568
halfselect_duty_max = 0.960825833491981
halfselect_held1_mv = 796.231668236912
snm0_mv = 414.88731776648893
snm1_mv = 101.98001278944942
leak_q1_pa = 0.07606709231865495
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.32600184572269797

[fault_snm1_mv]
tt = 117.92326857379493
ss = 156.3611483521069
ff = 73.57491346082273
sf = 169.65246891309107
fs = 4.7370388169633605e-07
