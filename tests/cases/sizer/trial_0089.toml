# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 89
batch = 5
seed = 1
tier = 2
area_um2 = 6.313000000000001
width_nm = 5350
height_nm = 1180
deck = 1
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 665
l1 = 345
l2 = 270
l3 = 300
l4 = 290
l5 = 200
w3 = 640
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 438.89160592284986
misses = 0
mean = 464.95709010952015
sigma = 12.237935549046366

[screen.rows."hold_snm1@ss"]
worst = 194.88715134846277
misses = 0
mean = 205.0093715139464
sigma = 5.531741184701077

[screen.rows."read_held0@ss"]
worst = 799.999464642425
misses = 0
mean = 799.9996634129778
sigma = 8.500046396095542e-05

[screen.rows."read_held1@ss"]
worst = 799.5675483466915
misses = 0
mean = 799.7240854973533
sigma = 0.062297833090887184

[screen.rows."write_t0@ss"]
worst = 0.39878280822304824
misses = 0
mean = 0.35353864300632964
sigma = 0.02457996558175915

[screen.rows."write_t1@ss"]
worst = 0.7362091472817411
misses = 0
mean = 0.6914629573001724
sigma = 0.02734223528057119

[screen.rows."halfselect_held1@ss"]
worst = 799.5675486012698
misses = 0
mean = 799.7240857991791
sigma = 0.062297836914703225

[screen.rows."halfselect_duty@ss"]
worst = 0.997940125875175
misses = 0
mean = 0.9986232829590639
sigma = 0.000314519816938751
edge = 0.9976797235082476

[screen.rows."write_read_16x2@ss"]
worst = 164.76453814301055
misses = 0
mean = 390.75953532080933
sigma = 72.33099714976694
read0_ns_mean = 9.034417680599063
read0_ns_sigma = 9.413572750437336
edge = 37.275135931911066

[violations]
hold_snm0 = -3.1565179497796505
hold_snm1 = -0.46143910396445664
read_held0 = -7.999957914504306
read_held1 = -7.972227445706383
write_t0 = -0.9918794713357082
write_t1 = -0.9850756593644675
halfselect_held1 = -7.9722274466545935
halfselect_duty = -0.49674289016425566
write_read_16x2 = -2.968743122164753

[nominal]

[nominal.tt]
write0_ns = 0.23497268581990483
write0_margin_mv = 417.6313015872725
write0_held_mv = 799.9997194538848
write1_ns = 0.6247085256758282
write1_margin_mv = 423.8480515917303
write1_held_mv = 799.8712406070268
margin_mv = 417.6313015872725
read0_ns = 1.7534632433606703
read_held0_mv = 799.9997194723778
read_q0_mv = 77.58281280664505
read_held1_mv = 799.8712400685989
read_q1_mv = 799.9994746347226
halfselect_qb_mv = 79.44816682978248
halfselect_duty_max = 0.9984873235225677
halfselect_held1_mv = 799.8712404061959
snm0_mv = 496.8002627862779
snm1_mv = 199.2799799238846
leak_q1_pa = 0.34587241924677325
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 11.210360968204435

[nominal.ss]
write0_ns = 0.3514888911560927
write0_margin_mv = 416.91798420522935
write0_held_mv = 799.999686768791
write1_ns = 0.7050616954278439
write1_margin_mv = 423.1622675098463
write1_held_mv = 799.7281145915214
margin_mv = 416.91798420522935
read0_ns = 5.009596990324681
read_held0_mv = 799.9996867846626
read_q0_mv = 62.14624297833522
read_held1_mv = 799.7281140385268
read_q1_mv = 799.9995782573106
halfselect_qb_mv = 79.04759179360752
halfselect_duty_max = 0.9986261632293463
halfselect_held1_mv = 799.7281143238871
snm0_mv = 466.99483797083303
snm1_mv = 205.1480002687298
leak_q1_pa = 0.11830987578509422
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 17.94763157894737

[nominal.ff]
write0_ns = 0.1569034388068662
write0_margin_mv = 416.59385282561556
write0_held_mv = 799.9997211547762
write1_ns = 0.5698790330799142
write1_margin_mv = 410.0341451831745
write1_held_mv = 799.8158605107842
margin_mv = 410.0341451831745
read0_ns = 1.3165342439979213
read_held0_mv = 799.9997211755172
read_q0_mv = 90.82626428159644
read_held1_mv = 799.815859904183
read_q1_mv = 799.9993126942102
halfselect_qb_mv = 80.52447891047719
halfselect_duty_max = 0.9971623849123716
halfselect_held1_mv = 799.8158603296047
snm0_mv = 520.7835220678968
snm1_mv = 184.8177063362329
leak_q1_pa = 1.0123275915457919
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 3.1860100564789766

[nominal.sf]
write0_ns = 0.12762314630333194
write0_margin_mv = 417.2856544199662
write0_held_mv = 799.9957913638754
write1_ns = 0.5462355021829239
write1_margin_mv = 422.66597959194706
write1_held_mv = 799.9624504169918
margin_mv = 417.2856544199662
read0_ns = 1.8490999379387745
read_held0_mv = 799.9957914504306
read_q0_mv = 37.56677105550124
read_held1_mv = 799.9624426956941
read_q1_mv = 799.9908733921044
halfselect_qb_mv = 79.50213978612074
halfselect_duty_max = 0.993984536267817
halfselect_held1_mv = 799.9624495628657
snm0_mv = 375.65179497796504
snm1_mv = 155.36614507699676
leak_q1_pa = 1.5096806183639844
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 2.7995635491568143

[nominal.fs]
write0_ns = 0.4060264332145884
write0_margin_mv = 413.9521124487419
write0_held_mv = 799.9999803847636
write1_ns = 0.7462170317766237
write1_margin_mv = 396.8743122164753
write1_held_mv = 797.2227454604598
margin_mv = 396.8743122164753
read0_ns = 2.7207156871485694
read_held0_mv = 799.9999803853676
read_q0_mv = 62.53343818159471
read_held1_mv = 797.2227445706383
read_q1_mv = 799.9999643444901
halfselect_qb_mv = 100.25799949609481
halfselect_duty_max = 0.9615742890164256
halfselect_held1_mv = 797.2227446654593
snm0_mv = 495.2493584906413
snm1_mv = 106.14391039644566
leak_q1_pa = 0.09281789746518054
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.3977910153708901

[fault_snm1_mv]
tt = 163.57060345733922
ss = 185.19065514639195
ff = 127.60693025202453
sf = 153.11893447886007
fs = 28.129730327061342
