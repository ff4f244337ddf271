# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 305
batch = 19
seed = 1
tier = 2
area_um2 = 6.010650000000001
width_nm = 5415
height_nm = 1110
deck = 0
place = 0

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 260
l3 = 285
l4 = 255
l5 = 200
w3 = 470
w5 = 1035

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.218504023005
misses = 0
mean = 457.55460121354076
sigma = 8.909362935509456

[screen.rows."hold_snm1@ss"]
worst = 216.1856142364418
misses = 0
mean = 239.36166352210142
sigma = 9.072397154992139

[screen.rows."read_held0@ss"]
worst = 799.9996836207519
misses = 0
mean = 799.9998107832744
sigma = 5.437630094064313e-05

[screen.rows."read_held1@ss"]
worst = 799.3663268238308
misses = 0
mean = 799.5838454980633
sigma = 0.10287544094717034

[screen.rows."write_t0@ss"]
worst = 0.7849236559361366
misses = 0
mean = 0.6229761510093209
sigma = 0.07346495133155057

[screen.rows."write_t1@ss"]
worst = 0.7601901383935825
misses = 0
mean = 0.7260825382379638
sigma = 0.022862433714298386

[screen.rows."halfselect_held1@ss"]
worst = 799.3663268683853
misses = 0
mean = 799.5838455253739
sigma = 0.1028754417633204

[screen.rows."halfselect_duty@ss"]
worst = 0.9991134749725461
misses = 0
mean = 0.9997974284148464
sigma = 0.000289064922890199
edge = 0.9989302336461758

[screen.rows."write_read_16x2@ss"]
worst = 326.78344052473835
misses = 0
mean = 413.10865131108886
sigma = 18.39110634602392
read0_ns_mean = 7.432057579449983
read0_ns_sigma = 5.170061377596069
edge = 22.94224171223819

[violations]
hold_snm0 = -3.240087732659541
hold_snm1 = -0.5139419212932325
read_held0 = -7.999972402558235
read_held1 = -7.970113940579926
write_t0 = -0.9828476936145468
write_t1 = -0.984304230928997
halfselect_held1 = -7.970113940616504
halfselect_duty = -0.5740533088743682
write_read_16x2 = -2.975556865577111

[nominal]

[nominal.tt]
write0_ns = 0.4339257215564114
write0_margin_mv = 418.4524809911936
write0_held_mv = 799.9998045430377
write1_ns = 0.6321491471723277
write1_margin_mv = 424.38870035506517
write1_held_mv = 799.8292036459416
margin_mv = 418.4524809911936
read0_ns = 3.5014723477373337
read_held0_mv = 799.9998045488595
read_q0_mv = 50.38994642449787
read_held1_mv = 799.8292036345732
read_q1_mv = 799.9999710873795
halfselect_qb_mv = 81.61549208320403
halfselect_duty_max = 0.9994604792445898
halfselect_held1_mv = 799.8292036514134
snm0_mv = 466.7299620581893
snm1_mv = 228.92741870523614
leak_q1_pa = 0.026972600494725045
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 0.8741824177195565

[nominal.ss]
write0_ns = 0.6059466631141586
write0_margin_mv = 416.8736291778051
write0_held_mv = 799.9998007463693
write1_ns = 0.7198852742171198
write1_margin_mv = 423.5321284543695
write1_held_mv = 799.6372984522657
margin_mv = 416.8736291778051
read0_ns = 5.202620468763115
read_held0_mv = 799.9998007527392
read_q0_mv = 49.42327880954373
read_held1_mv = 799.6372982260499
read_q1_mv = 799.9999598382191
halfselect_qb_mv = 81.10267334114394
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6372982468542
snm0_mv = 457.07678566622303
snm1_mv = 241.34473160039053
leak_q1_pa = 0.017856429663522803
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 2.7081557845367157

[nominal.ff]
write0_ns = 0.326361526347803
write0_margin_mv = 418.4374423682569
write0_held_mv = 799.9997929625356
write1_ns = 0.5890476045627082
write1_margin_mv = 410.65338410221096
write1_held_mv = 799.7926861743542
margin_mv = 410.65338410221096
read0_ns = 2.4807317770881667
read_held0_mv = 799.9997929678641
read_q0_mv = 51.07311045824336
read_held1_mv = 799.7926861409975
read_q1_mv = 799.9999769958624
halfselect_qb_mv = 83.12888698467111
halfselect_duty_max = 0.9985011648386717
halfselect_held1_mv = 799.7926861560052
snm0_mv = 469.24016261742713
snm1_mv = 204.56318516038712
leak_q1_pa = 0.043782071938278766
peer_leak_pa = 0.3177433359827231
leak_ratio_q1 = 0.13779068505990433

[nominal.sf]
write0_ns = 0.24846671007116328
write0_margin_mv = 418.67128531320157
write0_held_mv = 799.997240196001
write1_ns = 0.5674403847521319
write1_margin_mv = 423.45641697134914
write1_held_mv = 799.9627456196757
margin_mv = 418.67128531320157
read0_ns = 1.945335516096506
read_held0_mv = 799.9972402558235
read_q0_mv = 37.488770228502275
read_held1_mv = 799.9627451128061
read_q1_mv = 799.9992657298038
halfselect_qb_mv = 81.54169371264864
halfselect_duty_max = 0.9988430868834257
halfselect_held1_mv = 799.96274565338
snm0_mv = 384.0087732659541
snm1_mv = 203.97582902835546
leak_q1_pa = 0.14903533668174082
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27637090512300505

[nominal.fs]
write0_ns = 0.8576153192726608
write0_margin_mv = 411.610985015117
write0_held_mv = 799.999986133502
write1_ns = 0.7847884535501493
write1_margin_mv = 397.5556865577111
write1_held_mv = 797.0113931376355
margin_mv = 397.5556865577111
read0_ns = 8.182218502131676
read_held0_mv = 799.999986133761
read_q0_mv = 47.94003584432588
read_held1_mv = 797.0113940579927
read_q1_mv = 799.9999980292246
halfselect_qb_mv = 102.89435626102302
halfselect_duty_max = 0.9693053308874369
halfselect_held1_mv = 797.0113940616504
snm0_mv = 413.0662127298827
snm1_mv = 111.39419212932324
leak_q1_pa = 0.0131795978674144
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.05648399458547888

[fault_snm1_mv]
tt = 158.97127560822224
ss = 192.9010482181829
ff = 116.67266291459963
sf = 196.7622837385783
fs = 20.957095865167886
