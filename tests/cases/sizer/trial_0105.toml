# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 105
batch = 6
seed = 1
tier = 2
area_um2 = 6.679200000000001
width_nm = 5520
height_nm = 1210
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 310
l3 = 340
l4 = 150
l5 = 195
w3 = 470
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 439.6751661616335
misses = 0
mean = 461.5406825128577
sigma = 10.811059553755975

[screen.rows."hold_snm1@ss"]
worst = 197.71808026658803
misses = 0
mean = 218.53971827226692
sigma = 7.497093153324768

[screen.rows."read_held0@ss"]
worst = 799.999502165469
misses = 0
mean = 799.9997285667591
sigma = 8.73908346826787e-05

[screen.rows."read_held1@ss"]
worst = 799.0392929806305
misses = 0
mean = 799.411141853221
sigma = 0.17266704161300542

[screen.rows."write_t0@ss"]
worst = 0.7877995370329547
misses = 0
mean = 0.6510216955217379
sigma = 0.06434244473346512

[screen.rows."write_t1@ss"]
worst = 0.8842018417758055
misses = 0
mean = 0.8082460696668642
sigma = 0.04434063230208052

[screen.rows."halfselect_held1@ss"]
worst = 799.0392932488886
misses = 0
mean = 799.4111420313677
sigma = 0.1726670319694776

[screen.rows."halfselect_duty@ss"]
worst = 0.9964366694912314
misses = 0
mean = 0.9981657462194562
sigma = 0.000574514596127684
edge = 0.9964422024310732

[screen.rows."write_read_16x2@ss"]
worst = 417.51011405429836
misses = 0
mean = 418.2572763594281
sigma = 0.3575158975104787
read0_ns_mean = 6.458226243453986
read0_ns_sigma = 3.0747776528965822
edge = 15.682559202143732

[violations]
hold_snm0 = -2.8787745740740123
hold_snm1 = -0.5359345848744822
read_held0 = -7.999886479575718
read_held1 = -7.967497723784678
write_t0 = -0.9832382801358063
write_t1 = -0.9824354330963715
halfselect_held1 = -7.967497643388317
halfselect_duty = -0.6269233924746509
write_read_16x2 = -2.981743466469824

[nominal]

[nominal.tt]
write0_ns = 0.45093917129630334
write0_margin_mv = 420.03163465291493
write0_held_mv = 799.9993947435314
write1_ns = 0.6354237851268749
write1_margin_mv = 424.3065630822782
write1_held_mv = 799.8599236430957
margin_mv = 420.03163465291493
read0_ns = 3.7214439829471075
read_held0_mv = 799.9993947642265
read_q0_mv = 54.4635781535574
read_held1_mv = 799.8599231938643
read_q1_mv = 799.9998709098735
halfselect_qb_mv = 110.27116794448496
halfselect_duty_max = 0.9986040517687798
halfselect_held1_mv = 799.8599233376711
snm0_mv = 462.87126289281616
snm1_mv = 219.58725607576525
leak_q1_pa = 0.07369392442003676
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 2.3884380662932174

[nominal.ss]
write0_ns = 0.6342166768491388
write0_margin_mv = 418.2556495079679
write0_held_mv = 799.9997109448283
write1_ns = 0.7856451360000705
write1_margin_mv = 423.3833907254801
write1_held_mv = 799.5029248964773
margin_mv = 418.2556495079679
read0_ns = 5.0875379392592635
read_held0_mv = 799.9997109551925
read_q0_mv = 49.784952880514
read_held1_mv = 799.5029237026126
read_q1_mv = 799.9998409501056
halfselect_qb_mv = 102.94353020739412
halfselect_duty_max = 0.9985037399455905
halfselect_held1_mv = 799.5029238652832
snm0_mv = 459.41499072047424
snm1_mv = 220.19230892237135
leak_q1_pa = 0.041034497025441125
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.22340594279132

[nominal.ff]
write0_ns = 0.31865729053041747
write0_margin_mv = 420.2140355870152
write0_held_mv = 799.9980975042957
write1_ns = 0.5579924494867896
write1_margin_mv = 411.19360764227156
write1_held_mv = 799.8560496462406
margin_mv = 411.19360764227156
read0_ns = 2.7213289734201
read_held0_mv = 799.9980975699597
read_q0_mv = 59.056755776170476
read_held1_mv = 799.8560495293028
read_q1_mv = 799.9998854569128
halfselect_qb_mv = 123.41770477725248
halfselect_duty_max = 0.9983667749911547
halfselect_held1_mv = 799.8560496817759
snm0_mv = 459.1179365060804
snm1_mv = 216.53109605610234
leak_q1_pa = 0.13650933174612181
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.42961918503450114

[nominal.sf]
write0_ns = 0.26219022709497786
write0_margin_mv = 420.71616981085623
write0_held_mv = 799.988647519199
write1_ns = 0.5512776030650741
write1_margin_mv = 423.194312443426
write1_held_mv = 799.976263674859
margin_mv = 420.71616981085623
read0_ns = 2.0113645043640673
read_held0_mv = 799.9886479575717
read_q0_mv = 51.132310831384125
read_held1_mv = 799.9762623408346
read_q1_mv = 799.9978662677886
halfselect_qb_mv = 110.72365700117376
halfselect_duty_max = 0.9934349488466978
halfselect_held1_mv = 799.9762652291181
snm0_mv = 347.8774574074012
snm1_mv = 187.56495816386723
leak_q1_pa = 0.2826706306119243
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.5241839940331366

[nominal.fs]
write0_ns = 0.83808599320969
write0_margin_mv = 413.33137848407966
write0_held_mv = 799.999968365201
write1_ns = 0.8782283451814266
write1_margin_mv = 398.17434664698237
write1_held_mv = 796.7497649589804
margin_mv = 398.17434664698237
read0_ns = 7.094700932013069
read_held0_mv = 799.9999683658037
read_q0_mv = 45.261942935548895
read_held1_mv = 796.7497723784678
read_q1_mv = 799.9999897882442
halfselect_qb_mv = 127.44346087949751
halfselect_duty_max = 0.9745923392474651
halfselect_held1_mv = 796.7497643388317
snm0_mv = 457.35806001979057
snm1_mv = 113.59345848744822
leak_q1_pa = 0.028054418138031938
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.12023322852097244

[fault_snm1_mv]
tt = 130.03467216449863
ss = 133.47648152565878
ff = 123.0098035470065
sf = 179.26635020799444
fs = 3.70341240937774e-07
