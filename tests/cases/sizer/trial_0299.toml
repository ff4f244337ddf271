# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 299
batch = 18
seed = 1
tier = 2
area_um2 = 6.16
width_nm = 5500
height_nm = 1120
deck = 2
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 250
l3 = 305
l4 = 215
l5 = 195
w3 = 555
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 446.69585699128487
misses = 0
mean = 466.34809814101277
sigma = 9.0653503816362

[screen.rows."hold_snm1@ss"]
worst = 203.81341194883007
misses = 0
mean = 227.38527527194822
sigma = 9.055025463706269

[screen.rows."read_held0@ss"]
worst = 799.9997104312667
misses = 0
mean = 799.999832183193
sigma = 5.01459793320847e-05

[screen.rows."read_held1@ss"]
worst = 799.2122510274404
misses = 0
mean = 799.4963044613075
sigma = 0.1326010030799902

[screen.rows."write_t0@ss"]
worst = 0.859781239289779
misses = 0
mean = 0.6654234146391961
sigma = 0.08907511614535671

[screen.rows."write_t1@ss"]
worst = 0.7938694925088896
misses = 0
mean = 0.7426608332122496
sigma = 0.0244582944040262

[screen.rows."halfselect_held1@ss"]
worst = 799.2122510963034
misses = 0
mean = 799.496304505163
sigma = 0.13260100221200444

[screen.rows."halfselect_duty@ss"]
worst = 0.997617426328361
misses = 0
mean = 0.9994113014545292
sigma = 0.0005488752803430738
edge = 0.9977646756134999

[screen.rows."write_read_16x2@ss"]
worst = 415.7696866085246
misses = 0
mean = 416.5916061369028
sigma = 0.3813696617574297
read0_ns_mean = 6.7659375081492765
read0_ns_sigma = 3.4814690933762042
edge = 17.210344788277887

[violations]
hold_snm0 = -3.233993369710157
hold_snm1 = -0.41995430473651296
read_held0 = -7.9999669707889245
read_held1 = -7.964015749652726
write_t0 = -0.9817671734019655
write_t1 = -0.9836885065271378
halfselect_held1 = -7.9640157497742585
halfselect_duty = -0.4822930944561954
write_read_16x2 = -2.9755547360316723

[nominal]

[nominal.tt]
write0_ns = 0.45410501967568884
write0_margin_mv = 418.2225243467189
write0_held_mv = 799.9997835789866
write1_ns = 0.6331730002877265
write1_margin_mv = 424.8378293095532
write1_held_mv = 799.82633532504
margin_mv = 418.2225243467189
read0_ns = 3.5770613321544857
read_held0_mv = 799.9997835849845
read_q0_mv = 49.52967056122953
read_held1_mv = 799.8263350082476
read_q1_mv = 799.9999621845188
halfselect_qb_mv = 86.38645973909138
halfselect_duty_max = 0.999025696888566
halfselect_held1_mv = 799.8263350360992
snm0_mv = 474.6434901936091
snm1_mv = 219.8298617534159
leak_q1_pa = 0.027021137063987233
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.875804728571027

[nominal.ss]
write0_ns = 0.643098734843214
write0_margin_mv = 416.5981646986102
write0_held_mv = 799.9998226212502
write1_ns = 0.7345906405195564
write1_margin_mv = 423.99846710814325
write1_held_mv = 799.5657688915389
margin_mv = 416.5981646986102
read0_ns = 5.265760887815148
read_held0_mv = 799.999822627158
read_q0_mv = 47.23665012596152
read_held1_mv = 799.5657690846497
read_q1_mv = 799.9999448574467
halfselect_qb_mv = 84.99938949938957
halfselect_duty_max = 0.999431386590004
halfselect_held1_mv = 799.5657691208085
snm0_mv = 465.65491627858603
snm1_mv = 229.5062557970678
leak_q1_pa = 0.01787827698385147
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.712182766163917

[nominal.ff]
write0_ns = 0.32746308725744555
write0_margin_mv = 418.2412353780139
write0_held_mv = 799.9997166396062
write1_ns = 0.5852516427428611
write1_margin_mv = 410.8291698081835
write1_held_mv = 799.7981799586189
margin_mv = 410.8291698081835
read0_ns = 2.4650773599409916
read_held0_mv = 799.9997166470569
read_q0_mv = 52.297986542210964
read_held1_mv = 799.798179910498
read_q1_mv = 799.99997184371
halfselect_qb_mv = 88.99840018616021
halfselect_duty_max = 0.9982553785666823
halfselect_held1_mv = 799.798179932363
snm0_mv = 478.6690439185333
snm1_mv = 200.4580124103947
leak_q1_pa = 0.04424282121218148
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.1392415602283181

[nominal.sf]
write0_ns = 0.2546439062831194
write0_margin_mv = 418.41736564693707
write0_held_mv = 799.9966970071122
write1_ns = 0.5639392378126331
write1_margin_mv = 423.92565553316086
write1_held_mv = 799.965657366962
margin_mv = 418.41736564693707
read0_ns = 1.8093440550796913
read_held0_mv = 799.9966970788925
read_q0_mv = 38.52845027837434
read_held1_mv = 799.9656567436489
read_q1_mv = 799.9990704131615
halfselect_qb_mv = 86.36079272279709
halfselect_duty_max = 0.9980284441262484
halfselect_held1_mv = 799.9656575583946
snm0_mv = 383.3993369710157
snm1_mv = 195.59573657770633
leak_q1_pa = 0.14901708339509767
peer_leak_pa = 0.5392585249869297
leak_ratio_q1 = 0.276337000696854

[nominal.fs]
write0_ns = 0.911641329901725
write0_margin_mv = 411.36866136898243
write0_held_mv = 799.999985825839
write1_ns = 0.8155746736431126
write1_margin_mv = 397.55547360316723
write1_held_mv = 796.4015830886295
margin_mv = 397.55547360316723
read0_ns = 8.447075244386482
read_held0_mv = 799.9999858261119
read_q0_mv = 46.38141794684809
read_held1_mv = 796.4015749652726
read_q1_mv = 799.9999973192747
halfselect_qb_mv = 116.99328954882932
halfselect_duty_max = 0.9601293094456196
halfselect_held1_mv = 796.4015749774259
snm0_mv = 429.1520678789799
snm1_mv = 101.9954304736513
leak_q1_pa = 0.01440340902103543
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06172889987547163

[fault_snm1_mv]
tt = 133.00719203586874
ss = 169.15603980131698
ff = 90.39953547824204
sf = 186.08176283696915
fs = 2.3958504004331033e-07
