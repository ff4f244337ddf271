# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 23
batch = 1
seed = 1
tier = 2
area_um2 = 7.4028
width_nm = 5970
height_nm = 1240
deck = 1
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 305
l2 = 335
l3 = 340
l4 = 150
l5 = 195
w3 = 900
w5 = 1160

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 442.1938472674832
misses = 0
mean = 464.67838972814764
sigma = 11.562315349116647

[screen.rows."hold_snm1@ss"]
worst = 190.58362979225666
misses = 0
mean = 209.08763207872235
sigma = 6.81086135910858

[screen.rows."read_held0@ss"]
worst = 799.9995047680658
misses = 0
mean = 799.9997299780308
sigma = 8.680573688349668e-05

[screen.rows."read_held1@ss"]
worst = 799.0340789711678
misses = 0
mean = 799.4076621973462
sigma = 0.17365282575077198

[screen.rows."write_t0@ss"]
worst = 0.8787975996259973
misses = 0
mean = 0.7241180265790476
sigma = 0.0773153936454678

[screen.rows."write_t1@ss"]
worst = 0.9120286337384016
misses = 0
mean = 0.8449935174642409
sigma = 0.04410404743242792

[screen.rows."halfselect_held1@ss"]
worst = 799.0340793281069
misses = 0
mean = 799.4076624353152
sigma = 0.17365281554864306

[screen.rows."halfselect_duty@ss"]
worst = 0.9950657887384295
misses = 0
mean = 0.9972566765500233
sigma = 0.0007859633507040413
edge = 0.9948987864979111

[screen.rows."write_read_16x2@ss"]
worst = 284.2641401330289
misses = 0
mean = 413.96569005152264
sigma = 27.63496479031131
read0_ns_mean = 8.892615362181882
read0_ns_sigma = 5.980231783433675
edge = 26.83331071248291

[violations]
hold_snm0 = -2.885631569123484
hold_snm1 = -0.5239645240375324
read_held0 = -7.999887409653549
read_held1 = -7.967924492179253
write_t0 = -0.9815736660674454
write_t1 = -0.9818062009544044
halfselect_held1 = -7.967924493101699
halfselect_duty = -0.6039916881769891
write_read_16x2 = -2.9804257313291322

[nominal]

[nominal.tt]
write0_ns = 0.5023515825322491
write0_margin_mv = 421.6961733963536
write0_held_mv = 799.9993977431084
write1_ns = 0.648767983258665
write1_margin_mv = 426.6513990306451
write1_held_mv = 799.859448217569
margin_mv = 421.6961733963536
read0_ns = 3.891321853137896
read_held0_mv = 799.9993977634149
read_q0_mv = 53.89487315961947
read_held1_mv = 799.8594477205116
read_q1_mv = 799.9998509390533
halfselect_qb_mv = 110.30531646295987
halfselect_duty_max = 0.9978650566190481
halfselect_held1_mv = 799.8594479113854
snm0_mv = 466.70741979249084
snm1_mv = 210.8611772547282
leak_q1_pa = 0.07368411436559086
peer_leak_pa = 0.030854442265026982
leak_ratio_q1 = 2.3881201200357016

[nominal.ss]
write0_ns = 0.7087484120157406
write0_margin_mv = 419.7336061872644
write0_held_mv = 799.9997123758102
write1_ns = 0.8336012866068074
write1_margin_mv = 425.84575620307055
write1_held_mv = 799.4999782807732
margin_mv = 419.7336061872644
read0_ns = 6.316710770590333
read_held0_mv = 799.9997123856648
read_q0_mv = 49.330626265236184
read_held1_mv = 799.4999691933637
read_q1_mv = 799.9998101155537
halfselect_qb_mv = 102.97548467087474
halfselect_duty_max = 0.9974515791982412
halfselect_held1_mv = 799.4999694151795
snm0_mv = 462.12303505285445
snm1_mv = 210.53465827831792
leak_q1_pa = 0.04103336594118989
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 6.223234399408041

[nominal.ff]
write0_ns = 0.35605591965630623
write0_margin_mv = 422.0441366285245
write0_held_mv = 799.9981084715249
write1_ns = 0.5699157071179854
write1_margin_mv = 411.9835989052856
write1_held_mv = 799.8563165586781
margin_mv = 411.9835989052856
read0_ns = 2.832877420006824
read_held0_mv = 799.9981085361599
read_q0_mv = 58.535418822455306
read_held1_mv = 799.8563163727983
read_q1_mv = 799.9998729264867
halfselect_qb_mv = 123.4214062780081
halfselect_duty_max = 0.9975732062011957
halfselect_held1_mv = 799.8563165642939
snm0_mv = 464.25512259043666
snm1_mv = 208.95245502551495
leak_q1_pa = 0.13646787692944695
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.4294887193415863

[nominal.sf]
write0_ns = 0.31143434979229134
write0_margin_mv = 422.3389999877902
write0_held_mv = 799.9887404532724
write1_ns = 0.5643860904264528
write1_margin_mv = 425.65536682133995
write1_held_mv = 799.9759867293827
margin_mv = 422.3389999877902
read0_ns = 2.540694298700913
read_held0_mv = 799.9887409653549
read_q0_mv = 55.082424828971604
read_held1_mv = 799.9759852326629
read_q1_mv = 799.9977237273816
halfselect_qb_mv = 110.72431627196342
halfselect_duty_max = 0.9913908317685127
halfselect_held1_mv = 799.9759886732782
snm0_mv = 348.5631569123484
snm1_mv = 179.69865020869165
leak_q1_pa = 0.28265627685652994
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5241600110660837

[nominal.fs]
write0_ns = 0.9213166966277289
write0_margin_mv = 415.0828418113497
write0_held_mv = 799.999968438004
write1_ns = 0.909689952279777
write1_margin_mv = 398.0425731329132
write1_held_mv = 796.7924489190981
margin_mv = 398.0425731329132
read0_ns = 7.2867304730960285
read_held0_mv = 799.9999684385646
read_q0_mv = 45.5409346836033
read_held1_mv = 796.7924492179253
read_q1_mv = 799.9999876897923
halfselect_qb_mv = 126.97132097334887
halfselect_duty_max = 0.972299168817699
halfselect_held1_mv = 796.7924493101699
snm0_mv = 480.28803687289013
snm1_mv = 112.39645240375323
leak_q1_pa = 0.027934252133654525
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.11971867635141666

[fault_snm1_mv]
tt = 128.00509218867575
ss = 130.44128900487613
ff = 121.0809882113134
sf = 172.26097345564864
fs = 4.157478438151712e-07
