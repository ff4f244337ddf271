# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 141
batch = 8
seed = 1
tier = 2
area_um2 = 6.388199999999999
width_nm = 5460
height_nm = 1170
deck = 3
place = 1

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 345
l2 = 260
l3 = 215
l4 = 285
l5 = 200
w3 = 625
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.19688500970915
misses = 0
mean = 457.67895321117084
sigma = 8.581129627448911

[screen.rows."hold_snm1@ss"]
worst = 220.26762563091555
misses = 0
mean = 241.02989842222416
sigma = 7.470467129032481

[screen.rows."read_held0@ss"]
worst = 799.9996485837796
misses = 0
mean = 799.9997884538036
sigma = 6.0312351298555236e-05

[screen.rows."read_held1@ss"]
worst = 799.4702487847435
misses = 0
mean = 799.6502541258905
sigma = 0.08517646365976994

[screen.rows."write_t0@ss"]
worst = 0.7927742518104139
misses = 0
mean = 0.6218312159204008
sigma = 0.07710401108059156

[screen.rows."write_t1@ss"]
worst = 0.8044491375795673
misses = 0
mean = 0.7521731472842325
sigma = 0.024744524478749603

[screen.rows."halfselect_held1@ss"]
worst = 799.4702488463835
misses = 0
mean = 799.6502541692131
sigma = 0.08517646228693648

[screen.rows."halfselect_duty@ss"]
worst = 0.9975532172247767
misses = 0
mean = 0.9988804414945965
sigma = 0.0004496907924379324
edge = 0.9975313691172828

[screen.rows."write_read_16x2@ss"]
worst = 355.84509793747213
misses = 0
mean = 414.2109566661723
sigma = 12.43662565672535
read0_ns_mean = 7.979957410292624
read0_ns_sigma = 5.025606781354497
edge = 23.056777754356116

[violations]
hold_snm0 = -3.2139917410834276
hold_snm1 = -0.5718943173013717
read_held0 = -7.999970492039114
read_held1 = -7.974018925352839
write_t0 = -0.9827787702231663
write_t1 = -0.9834053265900274
halfselect_held1 = -7.974018925409296
halfselect_duty = -0.6079471734762187
write_read_16x2 = -2.9754096793253546

[nominal]

[nominal.tt]
write0_ns = 0.4304423380785565
write0_margin_mv = 418.48650410716886
write0_held_mv = 799.9997812116275
write1_ns = 0.6505808707594838
write1_margin_mv = 425.0661699275047
write1_held_mv = 799.8562746856193
margin_mv = 418.48650410716886
read0_ns = 3.836533487121514
read_held0_mv = 799.9997812198957
read_q0_mv = 57.72954332067126
read_held1_mv = 799.8562746550302
read_q1_mv = 799.9999485794675
halfselect_qb_mv = 79.83069216757747
halfselect_duty_max = 0.9991890639066696
halfselect_held1_mv = 799.8562746831159
snm0_mv = 464.40885991733563
snm1_mv = 234.67640638332614
leak_q1_pa = 0.08542905965969183
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 2.7686210022558133

[nominal.ss]
write0_ns = 0.6039997383558351
write0_margin_mv = 416.7709452360235
write0_held_mv = 799.9997774334403
write1_ns = 0.7454584570844958
write1_margin_mv = 424.26205376755513
write1_held_mv = 799.6944332070109
margin_mv = 416.7709452360235
read0_ns = 5.7953355357185785
read_held0_mv = 799.9997774423715
read_q0_mv = 53.13713923061697
read_held1_mv = 799.6944330819819
read_q1_mv = 799.9999258183312
halfselect_qb_mv = 79.63717015468613
halfselect_duty_max = 0.9988290397450328
halfselect_held1_mv = 799.6944331211495
snm0_mv = 456.9051589607997
snm1_mv = 242.50806736915692
leak_q1_pa = 0.04428821183531831
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 6.71676293416495

[nominal.ff]
write0_ns = 0.32363067344935104
write0_margin_mv = 418.5533887835331
write0_held_mv = 799.9997676767262
write1_ns = 0.5991600448161449
write1_margin_mv = 410.9485473126643
write1_held_mv = 799.8128585336925
margin_mv = 410.9485473126643
read0_ns = 2.8051160205371275
read_held0_mv = 799.9997676856168
read_q0_mv = 62.185570198838775
read_held1_mv = 799.8128585026466
read_q1_mv = 799.9999603993738
halfselect_qb_mv = 80.81546839239213
halfselect_duty_max = 0.9986231122165918
halfselect_held1_mv = 799.8128585231195
snm0_mv = 461.23830099983013
snm1_mv = 211.9316765628516
leak_q1_pa = 0.1698090452972867
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.5344193156537049

[nominal.sf]
write0_ns = 0.24702051492011812
write0_margin_mv = 419.03893604719946
write0_held_mv = 799.9970490435726
write1_ns = 0.5806045588114017
write1_margin_mv = 424.074245991809
write1_held_mv = 799.967296823099
margin_mv = 419.03893604719946
read0_ns = 2.6308696450478806
read_held0_mv = 799.9970492039114
read_q0_mv = 59.58350594243428
read_held1_mv = 799.9672962770502
read_q1_mv = 799.9991831861684
halfselect_qb_mv = 79.78667627717772
halfselect_duty_max = 0.999191053211689
halfselect_held1_mv = 799.9672967728228
snm0_mv = 381.3991741083428
snm1_mv = 215.30420542683885
leak_q1_pa = 0.32013443135418285
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5936597939638726

[nominal.fs]
write0_ns = 0.8610614888416848
write0_margin_mv = 411.49294248324674
write0_held_mv = 799.9999837542115
write1_ns = 0.8297336704986265
write1_margin_mv = 397.54096793253547
write1_held_mv = 797.4018925915351
margin_mv = 397.54096793253547
read0_ns = 7.6146369030709735
read_held0_mv = 799.9999837545158
read_q0_mv = 44.26849370679309
read_held1_mv = 797.4018925352839
read_q1_mv = 799.9999960414825
halfselect_qb_mv = 96.97030706836624
halfselect_duty_max = 0.9726947173476219
halfselect_held1_mv = 797.4018925409296
snm0_mv = 414.72631253737626
snm1_mv = 117.18943173013717
leak_q1_pa = 0.031149562096377537
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.13349862832417644

[fault_snm1_mv]
tt = 173.24979156753338
ss = 202.20563363100263
ff = 134.56746687774668
sf = 208.864958323109
fs = 36.831450285891876
