# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 232
batch = 14
seed = 1
tier = 2
area_um2 = 5.6857500000000005
width_nm = 5415
height_nm = 1050
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 275
l3 = 215
l4 = 195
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
worst = 431.2468397233056
misses = 0
mean = 449.183462249338
sigma = 9.1354167241418

[screen.rows."hold_snm1@ss"]
worst = 215.35754821011466
misses = 0
mean = 242.67768981008817
sigma = 9.825108166154822

[screen.rows."read_held0@ss"]
worst = 799.9996752248663
misses = 0
mean = 799.9998146449904
sigma = 5.653577073550111e-05

[screen.rows."read_held1@ss"]
worst = 799.1798430329167
misses = 0
mean = 799.4816233761754
sigma = 0.14045289411995165

[screen.rows."write_t0@ss"]
worst = 0.7706141967450169
misses = 0
mean = 0.6250913341806331
sigma = 0.06720617481782984

[screen.rows."write_t1@ss"]
worst = 0.7792955876157492
misses = 0
mean = 0.7337799327112293
sigma = 0.024273589294589986

[screen.rows."halfselect_held1@ss"]
worst = 799.179843062234
misses = 0
mean = 799.4816233500566
sigma = 0.14045296512372896

[screen.rows."halfselect_duty@ss"]
worst = 0.9993531694635749
misses = 0
mean = 0.999957968480885
sigma = 0.00014846761464033085
edge = 0.999512565636964

[screen.rows."write_read_16x2@ss"]
worst = 416.88472248516683
misses = 0
mean = 417.7702552251913
sigma = 0.40474759301748725
read0_ns_mean = 5.940208503677779
read0_ns_sigma = 2.5325876686008524
edge = 13.537971509480336

[violations]
hold_snm0 = -3.161609140922262
hold_snm1 = -0.4476154180413991
read_held0 = -7.999960162344488
read_held1 = -7.962316789113788
write_t0 = -0.9829457784297614
write_t1 = -0.9838938564681513
halfselect_held1 = -7.962316789157016
halfselect_duty = -0.5259999976903196
write_read_16x2 = -2.971068297792543

[nominal]

[nominal.tt]
write0_ns = 0.4353803026491665
write0_margin_mv = 419.4138941385017
write0_held_mv = 799.9997512154282
write1_ns = 0.6280029673641536
write1_margin_mv = 424.8384730948258
write1_held_mv = 799.8238291736236
margin_mv = 419.4138941385017
read0_ns = 3.3851243616853566
read_held0_mv = 799.9997512227676
read_q0_mv = 51.273441539594515
read_held1_mv = 799.8238291483929
read_q1_mv = 799.9999848128075
halfselect_qb_mv = 90.50618577473308
halfselect_duty_max = 0.9994457988068461
halfselect_held1_mv = 799.8238291581504
snm0_mv = 447.7083836438484
snm1_mv = 232.07534064656164
leak_q1_pa = 0.027027691513523685
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.8759802309599111

[nominal.ss]
write0_ns = 0.6090493665029761
write0_margin_mv = 417.7727536597713
write0_held_mv = 799.9998037780111
write1_ns = 0.7253794873601009
write1_margin_mv = 424.0472715242489
write1_held_mv = 799.5554772176517
margin_mv = 417.7727536597713
read0_ns = 4.877065006758443
read_held0_mv = 799.9998037853655
read_q0_mv = 50.126855335109916
read_held1_mv = 799.5554773902604
read_q1_mv = 799.9999761036302
halfselect_qb_mv = 88.2667944093779
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5554774044111
snm0_mv = 449.1088328329665
snm1_mv = 245.41481501845064
leak_q1_pa = 0.017888949598986875
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.713087848392666

[nominal.ff]
write0_ns = 0.3252091588494892
write0_margin_mv = 419.4078066346723
write0_held_mv = 799.999664344816
write1_ns = 0.5832725762878113
write1_margin_mv = 410.40028050486745
write1_held_mv = 799.7958616062655
margin_mv = 410.40028050486745
read0_ns = 2.4008054398036194
read_held0_mv = 799.9996643537232
read_q0_mv = 52.08438005718227
read_held1_mv = 799.7958616132503
read_q1_mv = 799.9999894605169
halfselect_qb_mv = 94.20758730598678
halfselect_duty_max = 0.998685791157186
halfselect_held1_mv = 799.7958616212891
snm0_mv = 441.1922300536151
snm1_mv = 208.2197053380487
leak_q1_pa = 0.04424632733841066
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13925107425806293

[nominal.sf]
write0_ns = 0.25237758056769444
write0_margin_mv = 419.6329186654512
write0_held_mv = 799.9960161529444
write1_ns = 0.557659932005123
write1_margin_mv = 424.0421597726212
write1_held_mv = 799.967253167935
margin_mv = 419.6329186654512
read0_ns = 1.6866166934631082
read_held0_mv = 799.9960162344488
read_q0_mv = 37.39935625557558
read_held1_mv = 799.9672529004771
read_q1_mv = 799.9995663322406
halfselect_qb_mv = 90.5876178599945
halfselect_duty_max = 0.9990062797442079
halfselect_held1_mv = 799.9672532681752
snm0_mv = 376.1609140922262
snm1_mv = 220.53177815134774
leak_q1_pa = 0.14901322431298997
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.2763298999795125

[nominal.fs]
write0_ns = 0.8527110785119305
write0_margin_mv = 412.54771150111526
write0_held_mv = 799.9999842985504
write1_ns = 0.8053071765924358
write1_margin_mv = 397.10682977925427
write1_held_mv = 796.2316792292603
margin_mv = 397.10682977925427
read0_ns = 7.813232847052092
read_held0_mv = 799.9999842988703
read_q0_mv = 49.79969001304419
read_held1_mv = 796.2316789113788
read_q1_mv = 799.9999989891764
halfselect_qb_mv = 121.65730011587496
halfselect_duty_max = 0.964499999769032
halfselect_held1_mv = 796.2316789157015
snm0_mv = 379.6359219546015
snm1_mv = 104.76154180413991
leak_q1_pa = 0.014432502691190698
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.061853816968521894

[fault_snm1_mv]
tt = 122.36818684870376
ss = 160.90905965587146
ff = 78.73978540138727
sf = 203.64200684534504
fs = 4.49462282171242e-07
