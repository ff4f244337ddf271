# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 113
batch = 7
seed = 1
tier = 2
area_um2 = 6.729150000000001
width_nm = 5955
height_nm = 1130
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 260
l3 = 275
l4 = 225
l5 = 195
w3 = 950
w5 = 1095

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 454.69866569113526
misses = 0
mean = 475.14327575091824
sigma = 9.46176638798931

[screen.rows."hold_snm1@ss"]
worst = 199.38096633098297
misses = 0
mean = 218.95477776740816
sigma = 6.980538102846476

[screen.rows."read_held0@ss"]
worst = 799.9997301477338
misses = 0
mean = 799.9998425305708
sigma = 4.629163884237933e-05

[screen.rows."read_held1@ss"]
worst = 799.2034217197863
misses = 0
mean = 799.4868061264982
sigma = 0.1331150989018373

[screen.rows."write_t0@ss"]
worst = 0.9014380551351433
misses = 0
mean = 0.7027967181550264
sigma = 0.09361937653039135

[screen.rows."write_t1@ss"]
worst = 0.8556608439201909
misses = 0
mean = 0.790475864565319
sigma = 0.03696457938011027

[screen.rows."halfselect_held1@ss"]
worst = 799.2034218407356
misses = 0
mean = 799.4868062107828
sigma = 0.13311509617977285

[screen.rows."halfselect_duty@ss"]
worst = 0.9968220330774784
misses = 0
mean = 0.9985596411473429
sigma = 0.0005318965706504658
edge = 0.9969639514353915

[screen.rows."write_read_16x2@ss"]
worst = 327.4000809481604
misses = 0
mean = 414.1139353367473
sigma = 18.472916948592594
read0_ns_mean = 8.475493676853162
read0_ns_sigma = 5.532593195589128
edge = 25.073273263620546

[violations]
hold_snm0 = -3.259747003021661
hold_snm1 = -0.43323068981044616
read_held0 = -7.999970540254814
read_held1 = -7.966208151942531
write_t0 = -0.9803602153031187
write_t1 = -0.9824626869714538
halfselect_held1 = -7.966208152226657
halfselect_duty = -0.4891677637994285
write_read_16x2 = -2.972235175469426

[nominal]

[nominal.tt]
write0_ns = 0.4943672958961596
write0_margin_mv = 419.7846849884522
write0_held_mv = 799.9998004391705
write1_ns = 0.6590548608689204
write1_margin_mv = 427.3896921188485
write1_held_mv = 799.823277858585
margin_mv = 419.7846849884522
read0_ns = 3.7930216696170334
read_held0_mv = 799.9998004453627
read_q0_mv = 53.18219797805624
read_held1_mv = 799.8232777285506
read_q1_mv = 799.9999225586653
halfselect_qb_mv = 84.85927841554188
halfselect_duty_max = 0.9987009605392814
halfselect_held1_mv = 799.8232777837693
snm0_mv = 485.7912869092839
snm1_mv = 214.73399019973797
leak_q1_pa = 0.07371062183173052
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 2.388962444206141

[nominal.ss]
write0_ns = 0.681671099568371
write0_margin_mv = 417.91097877129135
write0_held_mv = 799.9998335417275
write1_ns = 0.7704668156944479
write1_margin_mv = 426.7269035886507
write1_held_mv = 799.556394672012
margin_mv = 417.91097877129135
read0_ns = 6.0869678276290955
read_held0_mv = 799.9998335470336
read_q0_mv = 49.12717374570053
read_held1_mv = 799.5563943246552
read_q1_mv = 799.999893747112
halfselect_qb_mv = 83.88324914453322
halfselect_duty_max = 0.998807156458497
halfselect_held1_mv = 799.5563944026999
snm0_mv = 473.71980425335806
snm1_mv = 220.46542380323092
leak_q1_pa = 0.04092650410612549
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.206925373892726

[nominal.ff]
write0_ns = 0.3673137187765878
write0_margin_mv = 420.05187713089566
write0_held_mv = 799.9997433365224
write1_ns = 0.6018371146667789
write1_margin_mv = 411.4914831733285
write1_held_mv = 799.7997456220334
margin_mv = 411.4914831733285
read0_ns = 2.7806399799108874
read_held0_mv = 799.9997433447227
read_q0_mv = 57.19691870801882
read_held1_mv = 799.7997455676917
read_q1_mv = 799.9999383611653
halfselect_qb_mv = 87.06293261439203
halfselect_duty_max = 0.9980606911703944
halfselect_held1_mv = 799.7997456104246
snm0_mv = 491.52125541323267
snm1_mv = 198.90846834832104
leak_q1_pa = 0.13672097659043417
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.43028732456570856

[nominal.sf]
write0_ns = 0.2881504080967012
write0_margin_mv = 420.2413700725051
write0_held_mv = 799.9970538880247
write1_ns = 0.5833450272989893
write1_margin_mv = 426.70998039336286
write1_held_mv = 799.9636303036671
margin_mv = 420.2413700725051
read0_ns = 2.7137528564620794
read_held0_mv = 799.9970540254814
read_q0_mv = 56.509188502639425
read_held1_mv = 799.9636297962858
read_q1_mv = 799.9987836832498
halfselect_qb_mv = 84.80145933977462
halfselect_duty_max = 0.9980522999539971
halfselect_held1_mv = 799.9636308250451
snm0_mv = 385.9747003021661
snm1_mv = 193.69821158264202
leak_q1_pa = 0.2827001285494189
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5242413299884354

[nominal.fs]
write0_ns = 0.9819892348440611
write0_margin_mv = 413.1815586591789
write0_held_mv = 799.9999865867183
write1_ns = 0.876865651427309
write1_margin_mv = 397.2235175469426
write1_held_mv = 796.6208148430649
margin_mv = 397.2235175469426
read0_ns = 7.53943459058668
read_held0_mv = 799.9999865869694
read_q0_mv = 41.79089666432668
read_held1_mv = 796.6208151942532
read_q1_mv = 799.999993650135
halfselect_qb_mv = 111.50299823633165
halfselect_duty_max = 0.9608167763799429
halfselect_held1_mv = 796.6208152226657
snm0_mv = 459.3361705700361
snm1_mv = 103.32306898104461
leak_q1_pa = 0.028404403657496326
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.12173316656045534

[fault_snm1_mv]
tt = 138.5506655405848
ss = 171.32576468398867
ff = 97.26465870638353
sf = 185.3774883352529
fs = 2.415156257305079e-07
