# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 38
batch = 2
seed = 1
tier = 1
area_um2 = 5.382000000000001
width_nm = 4680
height_nm = 1150
deck = 1
place = 2
refused = "tier 2 misses write_read_16x2, write_t0"

[point]
left_type = "nfet_01v8_lvt"
w_left = 430
l1 = 200
l2 = 325
l3 = 260
l4 = 260
l5 = 320
w3 = 515
w5 = 635

[violations]
hold_snm0 = -2.5413110086688193
hold_snm1 = -1.0922891873340503
read_held0 = -7.99989610672965
read_held1 = -7.978401841712676
write_t0 = 0.96
write_t1 = -0.9850162308934542
halfselect_held1 = -7.978401841750889
halfselect_duty = -0.8392153465598817
write_read_16x2 = 4.136623329903237

[nominal]

[nominal.tt]
write0_ns = 0.2646083686273659
write0_margin_mv = 416.7189342892489
write0_held_mv = 799.9994318891313
write1_ns = 0.6176849437862728
write1_margin_mv = 423.59731996791214
write1_held_mv = 799.7720073877589
margin_mv = 416.7189342892489
read0_ns = 4.5085085664990885
read_held0_mv = 799.9994319404093
read_q0_mv = 75.8154623545268
read_held1_mv = 799.7720072289586
read_q1_mv = 799.9997851014878
halfselect_qb_mv = 80.99715002279987
halfselect_duty_max = 0.9992826394736767
halfselect_held1_mv = 799.7720073550404
snm0_mv = 431.0013114853564
snm1_mv = 243.25240542133932
leak_q1_pa = 0.1946626738068944
peer_leak_pa = 0.03085465910546148
leak_ratio_q1 = 6.309020402446702

[nominal.ss]
write0_ns = 98.0
write0_margin_mv = -313.66233299032376
write0_held_mv = 799.9995423280355
write1_ns = 0.5615779846480251
write1_margin_mv = 423.16627515205727
write1_held_mv = 799.3759716922021
margin_mv = -313.66233299032376
read0_ns = 42.125000000000014
read_held0_mv = 799.9995418672848
read_q0_mv = 74.42827627702698
read_held1_mv = 799.3759715267109
read_q1_mv = 799.9999160366591
halfselect_qb_mv = 81.91247858366654
halfselect_duty_max = 0.9979353053495288
halfselect_held1_mv = 799.3759715789952
snm0_mv = 425.2706739439551
snm1_mv = 248.94352160216954
leak_q1_pa = 0.03677635453114281
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 5.578980263157895

[nominal.ff]
write0_ns = 0.19025554325355465
write0_margin_mv = 415.0179098993128
write0_held_mv = 799.9992724566989
write1_ns = 0.5629298133942626
write1_margin_mv = 408.77206541543853
write1_held_mv = 799.8236336820265
margin_mv = 408.77206541543853
read0_ns = 1.3773110739494712
read_held0_mv = 799.999272515907
read_q0_mv = 78.94448743242097
read_held1_mv = 799.8236333210882
read_q1_mv = 799.9993838089501
halfselect_qb_mv = 81.75052548607468
halfselect_duty_max = 0.9991710288450122
halfselect_held1_mv = 799.8236336678301
snm0_mv = 438.88467373787165
snm1_mv = 234.26501706237516
leak_q1_pa = 1.109111717398359
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 3.490588828614383

[nominal.sf]
write0_ns = 0.15750212584178236
write0_margin_mv = 360.8438265370636
write0_held_mv = 799.9896103850625
write1_ns = 0.3924073322561412
write1_margin_mv = 422.2773005563294
write1_held_mv = 799.943856813495
margin_mv = 360.8438265370636
read0_ns = 18.175331472336794
read_held0_mv = 799.989610672965
read_q0_mv = 34.96023568010274
read_held1_mv = 799.9438519110681
read_q1_mv = 799.9907574057271
halfselect_qb_mv = 80.69972014607016
halfselect_duty_max = 0.9958215346559882
halfselect_held1_mv = 799.9438580112813
snm0_mv = 314.1311008668819
snm1_mv = 169.22891873340504
leak_q1_pa = 2.0572120396078475
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 3.8149101001335812

[nominal.fs]
write0_ns = 0.45087816669554215
write0_margin_mv = 411.8739479394045
write0_held_mv = 799.9999677089558
write1_ns = 0.7491884553272854
write1_margin_mv = 395.55296595694523
write1_held_mv = 797.8401842475735
margin_mv = 395.55296595694523
read0_ns = 3.6034150302196934
read_held0_mv = 799.9999677111235
read_q0_mv = 78.06829548147154
read_held1_mv = 797.8401841712677
read_q1_mv = 799.9999940013474
halfselect_qb_mv = 87.28398510242093
halfselect_duty_max = 0.9977924935519695
halfselect_held1_mv = 797.8401841750889
snm0_mv = 424.5547403134279
snm1_mv = 190.4540419731736
leak_q1_pa = 0.023455818010184783
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.10052494095900459

[fault_snm1_mv]
tt = 234.1940223264712
ss = 240.304071195314
ff = 225.11620941668656
sf = 168.55014637940326
fs = 138.83402916003763
