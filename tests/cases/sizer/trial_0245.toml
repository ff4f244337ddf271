# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 245
batch = 15
seed = 1
tier = 2
area_um2 = 6.177150000000001
width_nm = 5565
height_nm = 1110
deck = 1
place = 1

[point]
left_type = "nfet_01v8_lvt"
w_left = 530
l1 = 315
l2 = 230
l3 = 215
l4 = 255
l5 = 200
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 460.9990007499384
misses = 0
mean = 478.32663572201545
sigma = 9.059706062246097

[screen.rows."hold_snm1@ss"]
worst = 206.12480035177387
misses = 0
mean = 219.1891361914048
sigma = 6.863812594271496

[screen.rows."read_held0@ss"]
worst = 799.9998027473549
misses = 0
mean = 799.9998706526496
sigma = 3.38792244798079e-05

[screen.rows."read_held1@ss"]
worst = 798.9724478816103
misses = 0
mean = 799.3941616500626
sigma = 0.16366723267340536

[screen.rows."write_t0@ss"]
worst = 0.5291450693322748
misses = 0
mean = 0.44418990741853964
sigma = 0.03928959160889744

[screen.rows."write_t1@ss"]
worst = 0.8291712526542057
misses = 0
mean = 0.7559851340619392
sigma = 0.026387080057022578

[screen.rows."halfselect_held1@ss"]
worst = 798.9724479529874
misses = 0
mean = 799.394161728452
sigma = 0.1636672320252929

[screen.rows."halfselect_duty@ss"]
worst = 0.9936243249103427
misses = 0
mean = 0.9958744221366942
sigma = 0.0010453897425198424
edge = 0.9927382529091346

[screen.rows."write_read_16x2@ss"]
worst = 416.08603326069516
misses = 0
mean = 416.3070443024578
sigma = 0.10039303685428176
read0_ns_mean = 3.308190218064613
read0_ns_sigma = 0.7588155548310989
edge = 5.58463688255791

[violations]
hold_snm0 = -3.3668815360145787
hold_snm1 = -0.32789523365974943
read_held0 = -7.999980255919012
read_held1 = -7.956629822189898
write_t0 = -0.9891949090646943
write_t1 = -0.9834111910538016
halfselect_held1 = -7.956629824173304
halfselect_duty = -0.2784820058792825
write_read_16x2 = -2.947806883057504

[nominal]

[nominal.tt]
write0_ns = 0.29536901272572713
write0_margin_mv = 417.3428386566276
write0_held_mv = 799.9998700534618
write1_ns = 0.6439156987471932
write1_margin_mv = 428.082709821501
write1_held_mv = 799.7481017700194
margin_mv = 417.3428386566276
read0_ns = 1.9137149154211954
read_held0_mv = 799.9998700626257
read_q0_mv = 78.47917279511199
read_held1_mv = 799.7481017493682
read_q1_mv = 799.9998643474707
halfselect_qb_mv = 81.98939966414784
halfselect_duty_max = 0.9975126953795552
halfselect_held1_mv = 799.748101836367
snm0_mv = 491.4833346923299
snm1_mv = 209.34810237417742
leak_q1_pa = 0.27031249092507703
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 8.760955337728989

[nominal.ss]
write0_ns = 0.43345595974323636
write0_margin_mv = 416.3368103299563
write0_held_mv = 799.9998797744837
write1_ns = 0.7525567880988575
write1_margin_mv = 427.99879493409657
write1_held_mv = 799.4074134689691
margin_mv = 416.3368103299563
read0_ns = 2.9859702226167997
read_held0_mv = 799.9998797822293
read_q0_mv = 62.00691117133731
read_held1_mv = 799.4074133106434
read_q1_mv = 799.9998927907503
halfselect_qb_mv = 82.56231072077534
halfselect_duty_max = 0.9960563378408551
halfselect_held1_mv = 799.4074133842979
snm0_mv = 479.8126612369645
snm1_mv = 218.9923724173106
leak_q1_pa = 0.08080233530882719
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 12.254706897969252

[nominal.ff]
write0_ns = 0.20912348029775174
write0_margin_mv = 416.18486677801326
write0_held_mv = 799.9998456109689
write1_ns = 0.5857388765245588
write1_margin_mv = 409.72564001386604
write1_held_mv = 799.7493522650133
margin_mv = 409.72564001386604
read0_ns = 1.3549939348419713
read_held0_mv = 799.9998456241245
read_q0_mv = 94.96083423258528
read_held1_mv = 799.7493521585882
read_q1_mv = 799.9998122289459
halfselect_qb_mv = 83.15816393271074
halfselect_duty_max = 0.9969152882695198
halfselect_held1_mv = 799.7493522738197
snm0_mv = 497.1967730866429
snm1_mv = 189.07245472757302
leak_q1_pa = 0.9099014944280448
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 2.863622094530962

[nominal.sf]
write0_ns = 0.17572739996640152
write0_margin_mv = 415.90209477939413
write0_held_mv = 799.9980255161801
write1_ns = 0.5680589990268032
write1_margin_mv = 427.39226279954954
write1_held_mv = 799.9470115120681
margin_mv = 415.90209477939413
read0_ns = 1.2840367719520174
read_held0_mv = 799.9980255919012
read_q0_mv = 50.41837394723509
read_held1_mv = 799.9470098372068
read_q1_mv = 799.9971988172274
halfselect_qb_mv = 81.3614044014757
halfselect_duty_max = 0.997243176214397
halfselect_held1_mv = 799.9470118365945
snm0_mv = 396.6881536014579
snm1_mv = 183.08122553158424
leak_q1_pa = 1.4475432571353641
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.684322047955067

[nominal.fs]
write0_ns = 0.5402545467652846
write0_margin_mv = 413.17427467667807
write0_held_mv = 799.9999912852468
write1_ns = 0.8294404473099206
write1_margin_mv = 394.7806883057504
write1_held_mv = 795.6629822797914
margin_mv = 394.7806883057504
read0_ns = 3.338515848240988
read_held0_mv = 799.9999912855162
read_q0_mv = 57.19547296853356
read_held1_mv = 795.6629822189898
read_q1_mv = 799.9999918404483
halfselect_qb_mv = 142.2639358108109
halfselect_duty_max = 0.9397482005879283
halfselect_held1_mv = 795.6629824173305
snm0_mv = 449.5801315373125
snm1_mv = 92.78952336597494
leak_q1_pa = 0.0635234052859257
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.2722441954693808

[fault_snm1_mv]
tt = 178.40471758125153
ss = 197.0064230950339
ff = 151.246048384112
sf = 181.24970501381995
fs = 39.740099156526
