# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 283
batch = 17
seed = 1
tier = 2
area_um2 = 5.8212
width_nm = 5390
height_nm = 1080
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 315
l3 = 200
l4 = 255
l5 = 195
w3 = 445
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 429.66957681428806
misses = 0
mean = 447.1804023341091
sigma = 9.267759142568798

[screen.rows."hold_snm1@ss"]
worst = 221.7300975601537
misses = 0
mean = 248.2869334461672
sigma = 9.67409160592817

[screen.rows."read_held0@ss"]
worst = 799.9997085299813
misses = 0
mean = 799.9998256594921
sigma = 4.9907737805733895e-05

[screen.rows."read_held1@ss"]
worst = 799.3622650388272
misses = 0
mean = 799.5823100753079
sigma = 0.10337349171747735

[screen.rows."write_t0@ss"]
worst = 0.7358128662879224
misses = 0
mean = 0.6130382315429267
sigma = 0.056574645179726504

[screen.rows."write_t1@ss"]
worst = 0.7533239222683505
misses = 0
mean = 0.7194517152574361
sigma = 0.021553299062718266

[screen.rows."halfselect_held1@ss"]
worst = 799.3622650608424
misses = 0
mean = 799.5823100885399
sigma = 0.1033734921100258

[screen.rows."halfselect_duty@ss"]
worst = 0.9994209604337811
misses = 0
mean = 0.9999527039472014
sigma = 0.00013773070712710817
edge = 0.99953951182582

[screen.rows."write_read_16x2@ss"]
worst = 418.0014568317497
misses = 0
mean = 418.9274225229262
sigma = 0.41546007686407116
read0_ns_mean = 5.736739780253012
read0_ns_sigma = 2.206335746536626
edge = 12.35574701986289

[violations]
hold_snm0 = -3.0782269701968787
hold_snm1 = -0.44647116580368246
read_held0 = -7.999974722386957
read_held1 = -7.9657925817233055
write_t0 = -0.9838971440786483
write_t1 = -0.9847759527231957
halfselect_held1 = -7.9657925817456965
halfselect_duty = -0.5163065501898523
write_read_16x2 = -2.9735449826375913

[nominal]

[nominal.tt]
write0_ns = 0.4274502815295218
write0_margin_mv = 420.61947988159113
write0_held_mv = 799.9998200756174
write1_ns = 0.6272039789798782
write1_margin_mv = 424.45564104095826
write1_held_mv = 799.8247171596654
margin_mv = 420.61947988159113
read0_ns = 3.399143456498919
read_held0_mv = 799.999820080996
read_q0_mv = 51.59875281681969
read_held1_mv = 799.8247171701262
read_q1_mv = 799.9999879893488
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9994771918281913
halfselect_held1_mv = 799.8247171766265
snm0_mv = 444.3900809118477
snm1_mv = 232.03714524559425
leak_q1_pa = 0.02700639191444143
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8753268111663995

[nominal.ss]
write0_ns = 0.601231251344819
write0_margin_mv = 418.9303218371146
write0_held_mv = 799.9998163396956
write1_ns = 0.7113608058841265
write1_margin_mv = 423.6226416702315
write1_held_mv = 799.6360261871721
margin_mv = 418.9303218371146
read0_ns = 4.823984617040594
read_held0_mv = 799.9998163461275
read_q0_mv = 50.23310292360039
read_held1_mv = 799.6360262039726
read_q1_mv = 799.9999794699594
halfselect_qb_mv = 81.13020555969757
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360262148603
snm0_mv = 447.40062954481704
snm1_mv = 250.83551166276257
leak_q1_pa = 0.01785073824867034
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.7072926087313984

[nominal.ff]
write0_ns = 0.32090817144164063
write0_margin_mv = 420.6440981938298
write0_held_mv = 799.9998095005317
write1_ns = 0.5847131055239316
write1_margin_mv = 410.48872228700316
write1_held_mv = 799.7760772296865
margin_mv = 410.48872228700316
read0_ns = 2.403418776520269
read_held0_mv = 799.999809505694
read_q0_mv = 52.67695353416177
read_held1_mv = 799.7760772214765
read_q1_mv = 799.99999204986
halfselect_qb_mv = 83.29728277266562
halfselect_duty_max = 0.998319418169558
halfselect_held1_mv = 799.7760772260431
snm0_mv = 433.92672850192366
snm1_mv = 200.8731802803957
leak_q1_pa = 0.044255397957382314
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13927962111182388

[nominal.sf]
write0_ns = 0.25631056843248956
write0_margin_mv = 420.93719989316605
write0_held_mv = 799.9974721883812
write1_ns = 0.5651699564870114
write1_margin_mv = 423.5783822203173
write1_held_mv = 799.9630294932904
margin_mv = 420.93719989316605
read0_ns = 1.6989175281290727
read_held0_mv = 799.9974722386958
read_q0_mv = 36.68391124630653
read_held1_mv = 799.9630291850202
read_q1_mv = 799.9996253062246
halfselect_qb_mv = 81.53928583482404
halfselect_duty_max = 0.9994234899058938
halfselect_held1_mv = 799.9630294394789
snm0_mv = 389.3061239111179
snm1_mv = 224.5787748878875
leak_q1_pa = 0.14902011916118063
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.2763440747797037

[nominal.fs]
write0_ns = 0.8051427960675888
write0_margin_mv = 413.73833037969615
write0_held_mv = 799.9999867223172
write1_ns = 0.7612023638402121
write1_margin_mv = 397.3544982637591
write1_held_mv = 796.5792581971801
margin_mv = 397.3544982637591
read0_ns = 7.636794423978344
read_held0_mv = 799.9999867226787
read_q0_mv = 52.27128531621317
read_held1_mv = 796.5792581723306
read_q1_mv = 799.9999992085096
halfselect_qb_mv = 112.60545144804098
halfselect_duty_max = 0.9635306550189853
halfselect_held1_mv = 796.5792581745696
snm0_mv = 367.8226970196879
snm1_mv = 104.64711658036825
leak_q1_pa = 0.014381508137151222
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.061635038938349165

[fault_snm1_mv]
tt = 154.3899396851606
ss = 192.55112217550635
ff = 109.83154307663797
sf = 213.55712739777917
fs = 15.189018593789486
