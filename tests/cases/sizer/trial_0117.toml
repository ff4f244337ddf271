# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 117
batch = 7
seed = 1
tier = 2
area_um2 = 6.526800000000001
width_nm = 5880
height_nm = 1110
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 265
l5 = 195
w3 = 810
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 444.3081290661522
misses = 0
mean = 463.6966744037566
sigma = 8.910742800009197

[screen.rows."hold_snm1@ss"]
worst = 210.1229715826025
misses = 0
mean = 230.84686964353767
sigma = 8.72231024279301

[screen.rows."read_held0@ss"]
worst = 799.9996958911541
misses = 0
mean = 799.9998168038977
sigma = 5.1223741042599985e-05

[screen.rows."read_held1@ss"]
worst = 799.4115096137357
misses = 0
mean = 799.6106651716294
sigma = 0.09459139298378369

[screen.rows."write_t0@ss"]
worst = 0.8768837944545176
misses = 0
mean = 0.6836383988229645
sigma = 0.0894778072263417

[screen.rows."write_t1@ss"]
worst = 0.7963514753579233
misses = 0
mean = 0.7483458834260617
sigma = 0.023041939804678377

[screen.rows."halfselect_held1@ss"]
worst = 799.4115096663274
misses = 0
mean = 799.6106652076891
sigma = 0.09459139319289425

[screen.rows."halfselect_duty@ss"]
worst = 0.9975851885974407
misses = 0
mean = 0.9990197552833706
sigma = 0.0004512053687224768
edge = 0.9976661391772031

[screen.rows."write_read_16x2@ss"]
worst = 409.8206810206987
misses = 0
mean = 417.4918325309903
sigma = 1.6738066073015097
read0_ns_mean = 7.430084564545599
read0_ns_sigma = 4.21489840059915
edge = 20.07477976634305

[violations]
hold_snm0 = -3.284168558605952
hold_snm1 = -0.5157419433616542
read_held0 = -7.9999746677170585
read_held1 = -7.9715887049799665
write_t0 = -0.9809422578155435
write_t1 = -0.9834386671603869
halfselect_held1 = -7.971588705018763
halfselect_duty = -0.5688097113221879
write_read_16x2 = -2.9713374597272053

[nominal]

[nominal.tt]
write0_ns = 0.48244215366012355
write0_margin_mv = 419.5926417002676
write0_held_mv = 799.9998119097434
write1_ns = 0.6429815387317603
write1_margin_mv = 427.12876445939594
write1_held_mv = 799.8383933367273
margin_mv = 419.5926417002676
read0_ns = 3.5947012026826854
read_held0_mv = 799.9998119151494
read_q0_mv = 50.47968714043719
read_held1_mv = 799.8383932855272
read_q1_mv = 799.9999696652204
halfselect_qb_mv = 80.96253299241181
halfselect_duty_max = 0.9989328309893608
halfselect_held1_mv = 799.8383933057474
snm0_mv = 476.4641441213757
snm1_mv = 222.35295415008534
leak_q1_pa = 0.027029201296744968
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.87602916374628

[nominal.ss]
write0_ns = 0.6638601719331305
write0_margin_mv = 417.8438911572534
write0_held_mv = 799.999806820578
write1_ns = 0.741244003945269
write1_margin_mv = 426.45802512728727
write1_held_mv = 799.6596997787256
margin_mv = 417.8438911572534
read0_ns = 5.603776650247482
read_held0_mv = 799.9998068274225
read_q0_mv = 49.665247850257835
read_held1_mv = 799.6596993190142
read_q1_mv = 799.9999531359188
halfselect_qb_mv = 80.57290174735039
halfselect_duty_max = 0.9989120289683342
halfselect_held1_mv = 799.6596993500641
snm0_mv = 462.816391715656
snm1_mv = 232.51082068989174
leak_q1_pa = 0.017888956149294633
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.713044230398668

[nominal.ff]
write0_ns = 0.36057300696600336
write0_margin_mv = 419.72706011292865
write0_held_mv = 799.9998036016887
write1_ns = 0.5966519188847741
write1_margin_mv = 411.30630319001506
write1_held_mv = 799.7946362663452
margin_mv = 411.30630319001506
read0_ns = 2.543496419725031
read_held0_mv = 799.9998036068695
read_q0_mv = 51.13507356541896
read_held1_mv = 799.7946362523751
read_q1_mv = 799.9999782155555
halfselect_qb_mv = 82.24430085293363
halfselect_duty_max = 0.9981166627258062
halfselect_held1_mv = 799.7946362670754
snm0_mv = 482.24617147660047
snm1_mv = 200.05047212224414
leak_q1_pa = 0.044054637353678
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13864779172809433

[nominal.sf]
write0_ns = 0.27632731695847035
write0_margin_mv = 419.67932872990974
write0_held_mv = 799.9974667030247
write1_ns = 0.5772809068441376
write1_margin_mv = 426.45416895754704
write1_held_mv = 799.9641644046443
margin_mv = 419.67932872990974
read0_ns = 2.0494310181831565
read_held0_mv = 799.9974667717058
read_q0_mv = 42.65867443401458
read_held1_mv = 799.9641639548602
read_q1_mv = 799.9992612042164
halfselect_qb_mv = 80.87642564217663
halfselect_duty_max = 0.998447516001761
halfselect_held1_mv = 799.9641645469171
snm0_mv = 388.4168558605952
snm1_mv = 196.51044518479355
leak_q1_pa = 0.1490722004776533
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2764392652909319

[nominal.fs]
write0_ns = 0.952887109222825
write0_margin_mv = 412.90231275701694
write0_held_mv = 799.9999862027591
write1_ns = 0.828066641980655
write1_margin_mv = 397.13374597272053
write1_held_mv = 797.1588706217792
margin_mv = 397.13374597272053
read0_ns = 8.389238733059756
read_held0_mv = 799.9999862029849
read_q0_mv = 47.953639317110834
read_held1_mv = 797.1588704979966
read_q1_mv = 799.9999978442198
halfselect_qb_mv = 100.8008195082951
halfselect_duty_max = 0.9687809711322188
halfselect_held1_mv = 797.1588705018763
snm0_mv = 435.2266771595507
snm1_mv = 111.57419433616542
leak_q1_pa = 0.013434143393650046
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.05757511807753925

[fault_snm1_mv]
tt = 158.02197663330665
ss = 190.1445406143993
ff = 116.06299417699248
sf = 189.81405227020767
fs = 23.00398551906632
