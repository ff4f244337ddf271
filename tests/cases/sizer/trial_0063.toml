# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 63
batch = 3
seed = 1
tier = 2
area_um2 = 7.139
width_nm = 5900
height_nm = 1210
deck = 3
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 595
l1 = 305
l2 = 310
l3 = 340
l4 = 275
l5 = 195
w3 = 900
w5 = 1140

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 461.08211642849244
misses = 0
mean = 482.2085299246381
sigma = 10.403991714231127

[screen.rows."hold_snm1@ss"]
worst = 185.2801051695651
misses = 0
mean = 194.18601278243577
sigma = 5.27286943648325

[screen.rows."read_held0@ss"]
worst = 799.9997582659948
misses = 0
mean = 799.9998381003796
sigma = 3.9512113329196136e-05

[screen.rows."read_held1@ss"]
worst = 799.2992399348267
misses = 0
mean = 799.5686173374622
sigma = 0.1059511863176392

[screen.rows."write_t0@ss"]
worst = 0.47364459048032437
misses = 0
mean = 0.4223028521350456
sigma = 0.023437850912221277

[screen.rows."write_t1@ss"]
worst = 0.8070135222071286
misses = 0
mean = 0.7460633025688862
sigma = 0.021257721901064567

[screen.rows."halfselect_held1@ss"]
worst = 799.2992402603275
misses = 0
mean = 799.568617703411
sigma = 0.1059511852788268

[screen.rows."halfselect_duty@ss"]
worst = 0.9933755751699209
misses = 0
mean = 0.9953529861910889
sigma = 0.0008834782066721602
edge = 0.9927025515710725

[screen.rows."write_read_16x2@ss"]
worst = 418.61823219670015
misses = 0
mean = 418.8459640519349
sigma = 0.10853942380097278
read0_ns_mean = 3.0078886360177997
read0_ns_sigma = 0.7164147703473893
edge = 5.157132947059967

[violations]
hold_snm0 = -3.375624993782747
hold_snm1 = -0.3975742874606698
read_held0 = -7.99997860551965
read_held1 = -7.9668681050035115
write_t0 = -0.9903201271089886
write_t1 = -0.9839841099547106
halfselect_held1 = -7.9668681073105825
halfselect_duty = -0.3942885035127397
write_read_16x2 = -2.9588883809898054

[nominal]

[nominal.tt]
write0_ns = 0.2989063812618937
write0_margin_mv = 419.73867164436115
write0_held_mv = 799.9998441608833
write1_ns = 0.6424428943888643
write1_margin_mv = 428.12730603683167
write1_held_mv = 799.8088513529638
margin_mv = 419.73867164436115
read0_ns = 1.8631928574862116
read_held0_mv = 799.9998441717976
read_q0_mv = 77.8101818266367
read_held1_mv = 799.8088507478133
read_q1_mv = 799.99939173937
halfselect_qb_mv = 80.50504881317003
halfselect_duty_max = 0.996560350060463
halfselect_held1_mv = 799.8088511966059
snm0_mv = 509.2898609481985
snm1_mv = 185.63057509964915
leak_q1_pa = 0.2897408875324192
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 9.390506845079132

[nominal.ss]
write0_ns = 0.41614677709300985
write0_margin_mv = 418.8702808953708
write0_held_mv = 799.9998484017068
write1_ns = 0.7455459365845911
write1_margin_mv = 427.84550123403864
write1_held_mv = 799.5761753498801
margin_mv = 418.8702808953708
read0_ns = 2.7090982805453763
read_held0_mv = 799.9998484115957
read_q0_mv = 66.78765896329797
read_held1_mv = 799.5761746502267
read_q1_mv = 799.9995588280254
halfselect_qb_mv = 80.66636316337154
halfselect_duty_max = 0.995336577296257
halfselect_held1_mv = 799.5761749954834
snm0_mv = 483.89884019230203
snm1_mv = 194.20638802758484
leak_q1_pa = 0.09111700109698528
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 13.818830570902394

[nominal.ff]
write0_ns = 0.2142043209920228
write0_margin_mv = 418.6565596595635
write0_held_mv = 799.9998260909747
write1_ns = 0.5859050150547205
write1_margin_mv = 410.82636042320917
write1_held_mv = 799.7781041078442
margin_mv = 410.82636042320917
read0_ns = 1.3943383230584345
read_held0_mv = 799.9998261036318
read_q0_mv = 87.68821747909334
read_held1_mv = 799.7781034575183
read_q1_mv = 799.9991101079478
halfselect_qb_mv = 81.55751122842965
halfselect_duty_max = 0.9952901331707835
halfselect_held1_mv = 799.7781040785376
snm0_mv = 532.2334395519867
snm1_mv = 171.0772824865051
leak_q1_pa = 0.9247594009997862
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 2.910397469516304

[nominal.sf]
write0_ns = 0.18758671982642028
write0_margin_mv = 418.44746506577695
write0_held_mv = 799.9978604828834
write1_ns = 0.5716919411653265
write1_margin_mv = 427.2535007456062
write1_held_mv = 799.9476362809817
margin_mv = 418.44746506577695
read0_ns = 1.3128348094184616
read_held0_mv = 799.997860551965
read_q0_mv = 46.933387872434935
read_held1_mv = 799.9476293756438
read_q1_mv = 799.9881162275368
halfselect_qb_mv = 80.18161114476081
halfselect_duty_max = 0.990904095582664
halfselect_held1_mv = 799.947639390401
snm0_mv = 397.5624993782747
snm1_mv = 145.4062109233759
leak_q1_pa = 1.4612748944903275
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.7097995961201153

[nominal.fs]
write0_ns = 0.48399364455056393
write0_margin_mv = 416.3056342197527
write0_held_mv = 799.999988531215
write1_ns = 0.8007945022644662
write1_margin_mv = 395.88883809898056
write1_held_mv = 796.6868124576498
margin_mv = 395.88883809898056
read0_ns = 2.8810052701302453
read_held0_mv = 799.9999885315927
read_q0_mv = 65.34371717472229
read_held1_mv = 796.6868105003512
read_q1_mv = 799.9999625253505
halfselect_qb_mv = 110.3390068707059
halfselect_duty_max = 0.951328850351274
halfselect_held1_mv = 796.6868107310582
snm0_mv = 511.07742311814275
snm1_mv = 99.75742874606698
leak_q1_pa = 0.06989699617709899
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.29955857480066167

[fault_snm1_mv]
tt = 156.77582236283698
ss = 176.61114679534728
ff = 126.16810732937844
sf = 143.62882691965015
fs = 32.816576460957066
