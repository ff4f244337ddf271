# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 203
batch = 12
seed = 1
tier = 2
area_um2 = 6.158250000000001
width_nm = 5865
height_nm = 1050
deck = 2
place = 2

[point]
left_type = "nfet_01v8_lvt"
w_left = 680
l1 = 185
l2 = 150
l3 = 260
l4 = 190
l5 = 195
w3 = 810
w5 = 1025

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 452.15427738939076
misses = 0
mean = 470.99225191773945
sigma = 9.617545890968804

[screen.rows."hold_snm1@ss"]
worst = 201.4040456680784
misses = 0
mean = 213.87342106103617
sigma = 6.679365057764503

[screen.rows."read_held0@ss"]
worst = 799.9997003807481
misses = 0
mean = 799.9998028111507
sigma = 5.097316209346497e-05

[screen.rows."read_held1@ss"]
worst = 799.1569414311292
misses = 0
mean = 799.4963563726176
sigma = 0.13250795819535388

[screen.rows."write_t0@ss"]
worst = 0.6368063754410382
misses = 0
mean = 0.5077284369603385
sigma = 0.06092264603329537

[screen.rows."write_t1@ss"]
worst = 0.8064554580239616
misses = 0
mean = 0.7373153501588595
sigma = 0.025950772909512386

[screen.rows."halfselect_held1@ss"]
worst = 799.1569415783152
misses = 0
mean = 799.4963565384628
sigma = 0.13250795834321102

[screen.rows."halfselect_duty@ss"]
worst = 0.9964559944346547
misses = 0
mean = 0.9976637721216927
sigma = 0.000511658170926851
edge = 0.9961287976089122

[screen.rows."write_read_16x2@ss"]
worst = 414.57732817725076
misses = 0
mean = 414.79898847420884
sigma = 0.10162956942576137
read0_ns_mean = 3.7148321797234174
read0_ns_sigma = 1.5119216393440649
edge = 8.250597097755612

[violations]
hold_snm0 = -3.203867824696758
hold_snm1 = -0.357660570142157
read_held0 = -7.999960070802632
read_held1 = -7.958215472752374
write_t0 = -0.9875219914117892
write_t1 = -0.9835389136127983
halfselect_held1 = -7.95821547472005
halfselect_duty = -0.38488522818684534
write_read_16x2 = -2.952835674400904

[nominal]

[nominal.tt]
write0_ns = 0.2883953460887163
write0_margin_mv = 415.79690558486897
write0_held_mv = 799.9997569074687
write1_ns = 0.6231394722441337
write1_margin_mv = 427.87007974197786
write1_held_mv = 799.808314949468
margin_mv = 415.79690558486897
read0_ns = 1.6243977823050102
read_held0_mv = 799.9997569198651
read_q0_mv = 67.54592902747774
read_held1_mv = 799.8083147135725
read_q1_mv = 799.9996589155836
halfselect_qb_mv = 92.0010595130749
halfselect_duty_max = 0.9978156117722392
halfselect_held1_mv = 799.8083149787485
snm0_mv = 487.151977451759
snm1_mv = 202.45975715288566
leak_q1_pa = 0.3608519733022675
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 11.69538266919671

[nominal.ss]
write0_ns = 0.4993471051361613
write0_margin_mv = 414.8268315538567
write0_held_mv = 799.9998164181195
write1_ns = 0.7376528640938886
write1_margin_mv = 427.6179734168937
write1_held_mv = 799.5067136856543
margin_mv = 414.8268315538567
read0_ns = 3.066126455456825
read_held0_mv = 799.9998164241383
read_q0_mv = 47.521711177205965
read_held1_mv = 799.5067134682266
read_q1_mv = 799.9998045094087
halfselect_qb_mv = 89.68711619506328
halfselect_duty_max = 0.9977486692368984
halfselect_held1_mv = 799.5067136261251
snm0_mv = 472.582939189205
snm1_mv = 213.70561787395735
leak_q1_pa = 0.08258519736126235
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 12.524894764535649

[nominal.ff]
write0_ns = 0.18291840190856234
write0_margin_mv = 414.27047521583086
write0_held_mv = 799.9996481025989
write1_ns = 0.5592743229195776
write1_margin_mv = 410.0305835153819
write1_held_mv = 799.7860913085955
margin_mv = 410.0305835153819
read0_ns = 1.0512629552540602
read_held0_mv = 799.9996481299863
read_q0_mv = 92.33899690842692
read_held1_mv = 799.7860909789254
read_q1_mv = 799.9993628634164
halfselect_qb_mv = 96.06875187293984
halfselect_duty_max = 0.9966776687651873
halfselect_held1_mv = 799.7860914458629
snm0_mv = 499.22530949186387
snm1_mv = 185.02992598249017
leak_q1_pa = 1.5995631468673777
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 5.0341651402693195

[nominal.sf]
write0_ns = 0.15420615549267858
write0_margin_mv = 413.80823337715987
write0_held_mv = 799.996007025884
write1_ns = 0.5371633066272494
write1_margin_mv = 427.3230215646112
write1_held_mv = 799.9567918612353
margin_mv = 413.80823337715987
read0_ns = 0.9702141794081172
read_held0_mv = 799.9960070802632
read_q0_mv = 30.692644115288687
read_held1_mv = 799.9567874078714
read_q1_mv = 799.9907930085054
halfselect_qb_mv = 91.98936806462899
halfselect_duty_max = 0.9921820936724544
halfselect_held1_mv = 799.9567958446424
snm0_mv = 380.3867824696758
snm1_mv = 162.9801925680186
leak_q1_pa = 2.4494731330065855
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 4.542299309117149

[nominal.fs]
write0_ns = 0.6239004294105399
write0_margin_mv = 411.587307791302
write0_held_mv = 799.999984913234
write1_ns = 0.8230543193600823
write1_margin_mv = 395.2835674400904
write1_held_mv = 795.8215488819357
margin_mv = 395.2835674400904
read0_ns = 3.825917165474749
read_held0_mv = 799.9999849135611
read_q0_mv = 50.13183878229772
read_held1_mv = 795.8215472752374
read_q1_mv = 799.999984107212
halfselect_qb_mv = 131.36067019400363
halfselect_duty_max = 0.9503885228186846
halfselect_held1_mv = 795.821547472005
snm0_mv = 456.71154664568417
snm1_mv = 95.7660570142157
leak_q1_pa = 0.06748508002418774
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.28922286572446043

[fault_snm1_mv]
tt = 120.15238007958834
ss = 156.44432499799717
ff = 76.65363214646692
sf = 156.17176820271789
fs = 5.360067205493669e-07
