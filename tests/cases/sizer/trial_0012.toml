# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 12
batch = 0
seed = 1
tier = 1
area_um2 = 6.572100000000001
width_nm = 5765
height_nm = 1140
deck = 2
place = 0
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8"
w_left = 735
l1 = 220
l2 = 205
l3 = 330
l4 = 235
l5 = 345
w3 = 940
w5 = 905

[violations]
hold_snm0 = -2.192188935884011
hold_snm1 = -1.280894456107056
read_held0 = -7.999789229309013
read_held1 = -7.984100455471673
write_t0 = 0.96
write_t1 = -0.9828549541869606
halfselect_held1 = -7.9841004554963435
halfselect_duty = -0.8592815203070636
write_read_16x2 = 4.259425274228638

[nominal]

[nominal.tt]
write0_ns = 98.0
write0_margin_mv = -317.8649470289837
write0_held_mv = 799.99866739324
write1_ns = 0.5845090951216321
write1_margin_mv = 426.17076924006494
write1_held_mv = 799.8529532247504
margin_mv = -317.8649470289837
read0_ns = 42.125000000000014
read_held0_mv = 799.9986669069326
read_q0_mv = 52.297465386430545
read_held1_mv = 799.8529531722241
read_q1_mv = 799.9999303840203
halfselect_qb_mv = 83.26207874828066
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.8529532233184
snm0_mv = 388.17380970863155
snm1_mv = 245.0915554833697
leak_q1_pa = 0.03876107174554872
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.256317594586938

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -325.9425274228638
write0_held_mv = 799.9989771409121
write1_ns = 0.5147203060148797
write1_margin_mv = 425.39660416606995
write1_held_mv = 799.5928032855089
margin_mv = -325.9425274228638
read0_ns = 42.125000000000014
read_held0_mv = 799.9989758489407
read_q0_mv = 46.86855975739119
read_held1_mv = 799.5928035032265
read_q1_mv = 799.9999028542717
halfselect_qb_mv = 82.44919745608728
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5928035761831
snm0_mv = 386.5504013147367
snm1_mv = 237.41005155749303
leak_q1_pa = 0.023915310828729507
peer_leak_pa = 0.00659173236827737
leak_ratio_q1 = 3.628076731971347

[nominal.ff]
write0_ns = 0.33785462301691105
write0_margin_mv = 417.2663843903609
write0_held_mv = 799.9981800789188
write1_ns = 0.5943706145291969
write1_margin_mv = 411.3034177809015
write1_held_mv = 799.8568600268518
margin_mv = 411.3034177809015
read0_ns = 3.6620623987531076
read_held0_mv = 799.9981801825711
read_q0_mv = 58.32228685261848
read_held1_mv = 799.8568599965828
read_q1_mv = 799.9999437417742
halfselect_qb_mv = 84.93005244916118
halfselect_duty_max = 0.9998641731217504
halfselect_held1_mv = 799.8568600389744
snm0_mv = 391.073235158003
snm1_mv = 251.50185627110756
leak_q1_pa = 0.06706264775273307
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.2110580991442259

[nominal.sf]
write0_ns = 98.0
write0_margin_mv = -184.6217784211801
write0_held_mv = 799.9789487536916
write1_ns = 0.3920934518719861
write1_margin_mv = 425.3396613479374
write1_held_mv = 799.9650064333006
margin_mv = -184.6217784211801
read0_ns = 42.125000000000014
read_held0_mv = 799.9789229309014
read_q0_mv = 46.59550207840513
read_held1_mv = 799.96500560193
read_q1_mv = 799.9986346763224
halfselect_qb_mv = 83.48200144365062
halfselect_duty_max = 0.9978281520307064
halfselect_held1_mv = 799.9650068227314
snm0_mv = 279.2188935884011
snm1_mv = 188.0894456107056
leak_q1_pa = 0.18494622067958325
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.34296392566824213

[nominal.fs]
write0_ns = 1.0524526940900287
write0_margin_mv = 410.5621109092518
write0_held_mv = 799.9999154077892
write1_ns = 0.8572522906519708
write1_margin_mv = 397.51640289471356
write1_held_mv = 798.410044000919
margin_mv = 397.51640289471356
read0_ns = 8.318599316153453
read_held0_mv = 799.9999154097903
read_q0_mv = 42.60121447706312
read_held1_mv = 798.4100455471672
read_q1_mv = 799.9999951416121
halfselect_qb_mv = 85.13040123456797
halfselect_duty_max = 1.0
halfselect_held1_mv = 798.4100455496343
snm0_mv = 448.6901326931363
snm1_mv = 243.80453223118494
leak_q1_pa = 0.012178137583633293
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.052192021657646186

[fault_snm1_mv]
tt = 225.61699353118968
ss = 223.4821476090512
ff = 222.67626414224142
sf = 185.5815377996489
fs = 144.27042241402316
