# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 244
batch = 15
seed = 1
tier = 2
area_um2 = 6.4959
width_nm = 5505
height_nm = 1180
deck = 1
place = 0

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 310
l3 = 305
l4 = 255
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
worst = 441.6300686680817
misses = 0
mean = 460.9784916981177
sigma = 8.772085600512732

[screen.rows."hold_snm1@ss"]
worst = 213.61878563687625
misses = 0
mean = 236.4287907084167
sigma = 8.785613581275529

[screen.rows."read_held0@ss"]
worst = 799.9996856447319
misses = 0
mean = 799.9998093696656
sigma = 5.3610092153800565e-05

[screen.rows."read_held1@ss"]
worst = 799.4238781156499
misses = 0
mean = 799.6185129947422
sigma = 0.09169309922532125

[screen.rows."write_t0@ss"]
worst = 0.7412652637410186
misses = 0
mean = 0.6183860486663634
sigma = 0.0564443844146623

[screen.rows."write_t1@ss"]
worst = 0.7550399925868021
misses = 0
mean = 0.7227396282741404
sigma = 0.021027092925510023

[screen.rows."halfselect_held1@ss"]
worst = 799.423878152201
misses = 0
mean = 799.6185130197067
sigma = 0.09169309883021604

[screen.rows."halfselect_duty@ss"]
worst = 0.9992021275684237
misses = 0
mean = 0.9999263028924664
sigma = 0.00018355359609143843
edge = 0.9993756421041922

[screen.rows."write_read_16x2@ss"]
worst = 417.51856024599243
misses = 0
mean = 418.3909495850557
sigma = 0.38691337532736647
read0_ns_mean = 6.395318696199888
read0_ns_sigma = 3.5385218352252226
edge = 17.010884201875555

[violations]
hold_snm0 = -3.2898446811193818
hold_snm1 = -0.44984671767309437
read_held0 = -7.999973066634615
read_held1 = -7.967833050886335
write_t0 = -0.9840631418102376
write_t1 = -0.984696174065565
halfselect_held1 = -7.9678330509375455
halfselect_duty = -0.5170917203128333
write_read_16x2 = -2.9831681777937167

[nominal]

[nominal.tt]
write0_ns = 0.4351804032443187
write0_margin_mv = 420.04916812213577
write0_held_mv = 799.9998060357048
write1_ns = 0.6295410737622404
write1_margin_mv = 423.6875333968403
write1_held_mv = 799.836453005545
margin_mv = 420.04916812213577
read0_ns = 3.5130638349023826
read_held0_mv = 799.9998060413851
read_q0_mv = 51.0565478184708
read_held1_mv = 799.8364529259096
read_q1_mv = 799.9999734510805
halfselect_qb_mv = 81.60790580666452
halfselect_duty_max = 0.9993746867403388
halfselect_held1_mv = 799.836452941902
snm0_mv = 471.92978330813173
snm1_mv = 223.8755723913152
leak_q1_pa = 0.022103729271707742
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.7163922920615559

[nominal.ss]
write0_ns = 0.6061502880681289
write0_margin_mv = 418.4102231176929
write0_held_mv = 799.999799458617
write1_ns = 0.715575130757685
write1_margin_mv = 422.71421101669205
write1_held_mv = 799.6659841692887
margin_mv = 418.4102231176929
read0_ns = 4.883906661948004
read_held0_mv = 799.9997994648375
read_q0_mv = 49.8570506532326
read_held1_mv = 799.6659838637183
read_q1_mv = 799.9999617850149
halfselect_qb_mv = 80.92870007416046
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6659838826505
snm0_mv = 460.5104402285035
snm1_mv = 238.32033986847136
leak_q1_pa = 0.015157904483327062
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.2988899506508997

[nominal.ff]
write0_ns = 0.32626517891231543
write0_margin_mv = 420.12176204184016
write0_held_mv = 799.9997970573859
write1_ns = 0.5874070986936886
write1_margin_mv = 411.04400804078864
write1_held_mv = 799.7835998165715
margin_mv = 411.04400804078864
read0_ns = 2.4891074589252042
read_held0_mv = 799.9997970627121
read_q0_mv = 51.91831966894039
read_held1_mv = 799.783599794531
read_q1_mv = 799.9999796289177
halfselect_qb_mv = 83.30339772095614
halfselect_duty_max = 0.9981179414317012
halfselect_held1_mv = 799.7835998083548
snm0_mv = 475.3467448338533
snm1_mv = 197.23256637806293
leak_q1_pa = 0.03510029300345773
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.11046687491418421

[nominal.sf]
write0_ns = 0.25907134063406545
write0_margin_mv = 420.4358020230343
write0_held_mv = 799.9973066108371
write1_ns = 0.567636791127498
write1_margin_mv = 422.62607131696586
write1_held_mv = 799.9648996856619
margin_mv = 420.4358020230343
read0_ns = 1.8152859221693092
read_held0_mv = 799.9973066634615
read_q0_mv = 36.10626372316877
read_held1_mv = 799.9648991932163
read_q1_mv = 799.999365899318
halfselect_qb_mv = 81.57075054723023
halfselect_duty_max = 0.9987765429541469
halfselect_held1_mv = 799.9648996763108
snm0_mv = 388.98446811193816
snm1_mv = 202.6133045676244
leak_q1_pa = 0.11134831634687795
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2064841510602605

[nominal.fs]
write0_ns = 0.796842909488122
write0_margin_mv = 413.4683825511769
write0_held_mv = 799.9999859125156
write1_ns = 0.7651912967217527
write1_margin_mv = 398.31681777937166
write1_held_mv = 796.7833025939814
margin_mv = 398.31681777937166
read0_ns = 7.807246673632278
read_held0_mv = 799.9999859128595
read_q0_mv = 51.49973182928758
read_held1_mv = 796.7833050886335
read_q1_mv = 799.9999979207208
halfselect_qb_mv = 108.22324723247242
halfselect_duty_max = 0.9636091720312834
halfselect_held1_mv = 796.7833050937545
snm0_mv = 420.53709798112953
snm1_mv = 104.98467176730944
leak_q1_pa = 0.013769936796706461
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.059014238106566946

[fault_snm1_mv]
tt = 147.10650167996076
ss = 184.20609171545522
ff = 102.25981206413182
sf = 193.73393510705424
fs = 8.820260323459665
