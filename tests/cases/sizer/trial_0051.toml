# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 51
batch = 3
seed = 1
tier = 2
area_um2 = 6.894150000000001
width_nm = 5605
height_nm = 1230
deck = 0
place = 3

[point]
left_type = "nfet_01v8_lvt"
w_left = 740
l1 = 290
l2 = 325
l3 = 215
l4 = 335
l5 = 180
w3 = 715
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 451.941922814209
misses = 0
mean = 473.78463141705237
sigma = 10.358612362051902

[screen.rows."hold_snm1@ss"]
worst = 213.0482896859053
misses = 0
mean = 223.74350747648668
sigma = 6.583262475099616

[screen.rows."read_held0@ss"]
worst = 799.9994984573221
misses = 0
mean = 799.9996785297607
sigma = 7.566762386919267e-05

[screen.rows."read_held1@ss"]
worst = 799.7223135162413
misses = 0
mean = 799.8128824427191
sigma = 0.03710680878909363

[screen.rows."write_t0@ss"]
worst = 0.371593580506854
misses = 0
mean = 0.33359488959565886
sigma = 0.02162453173700816

[screen.rows."write_t1@ss"]
worst = 0.7205574908850707
misses = 0
mean = 0.6830540919144455
sigma = 0.014308529275885424

[screen.rows."halfselect_held1@ss"]
worst = 799.7223136048277
misses = 0
mean = 799.812882545618
sigma = 0.03710680955799688

[screen.rows."halfselect_duty@ss"]
worst = 0.9995836801826954
misses = 0
mean = 0.999782561751393
sigma = 0.0001249734309747951
edge = 0.9994076414584686

[screen.rows."write_read_16x2@ss"]
worst = 418.727105091655
misses = 0
mean = 418.9987870934293
sigma = 0.13904428646146166
read0_ns_mean = 2.7526477915387786
read0_ns_sigma = 1.3754833453387014
edge = 6.879097827554883

[violations]
hold_snm0 = -3.3375830170635186
hold_snm1 = -0.2718376618885604
read_held0 = -7.999964067059998
read_held1 = -7.962167778390121
write_t0 = -0.9923327092225062
write_t1 = -0.9856585686851704
halfselect_held1 = -7.962167780462035
halfselect_duty = -0.22843742458522276
write_read_16x2 = -2.975441559447593

[nominal]

[nominal.tt]
write0_ns = 0.22428725639282732
write0_margin_mv = 419.613851195562
write0_held_mv = 799.999737257975
write1_ns = 0.6148794913759588
write1_margin_mv = 423.88166592222063
write1_held_mv = 799.8948828625435
margin_mv = 419.613851195562
read0_ns = 1.6435272168380095
read_held0_mv = 799.9997372728084
read_q0_mv = 73.58106531691868
read_held1_mv = 799.8948826288987
read_q1_mv = 799.9998185674604
halfselect_qb_mv = 78.04756374715923
halfselect_duty_max = 0.9989888342097402
halfselect_held1_mv = 799.8948827305557
snm0_mv = 493.34733637591825
snm1_mv = 211.36755029110816
leak_q1_pa = 0.3298550668717759
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 10.690758310492656

[nominal.ss]
write0_ns = 0.3316707733825517
write0_margin_mv = 418.99640695408874
write0_held_mv = 799.9996988004132
write1_ns = 0.6811095713105573
write1_margin_mv = 423.09772261638
write1_held_mv = 799.8149308221037
margin_mv = 418.99640695408874
read0_ns = 2.164202702784465
read_held0_mv = 799.999698812719
read_q0_mv = 58.26328531860375
read_held1_mv = 799.8149306160248
read_q1_mv = 799.9998314785389
halfselect_qb_mv = 77.47726274854173
halfselect_duty_max = 0.9998982595279813
halfselect_held1_mv = 799.814930714696
snm0_mv = 475.5588847832352
snm1_mv = 223.66704871373133
leak_q1_pa = 0.1128062487171233
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 17.112730263157896

[nominal.ff]
write0_ns = 0.14961606267664962
write0_margin_mv = 418.52456171294443
write0_held_mv = 799.9997394819621
write1_ns = 0.5591649056870267
write1_margin_mv = 410.62239936619085
write1_held_mv = 799.7863194053883
margin_mv = 410.62239936619085
read0_ns = 1.2703757492457157
read_held0_mv = 799.9997394969022
read_q0_mv = 83.30626697098714
read_held1_mv = 799.786319173745
read_q1_mv = 799.9997877168457
halfselect_qb_mv = 79.36113951374693
halfselect_duty_max = 0.9969696961343288
halfselect_held1_mv = 799.7863192879065
snm0_mv = 498.59617744451424
snm1_mv = 184.4521986587822
leak_q1_pa = 0.9657392073536553
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 3.039386511106076

[nominal.sf]
write0_ns = 0.12692971942110987
write0_margin_mv = 418.58661718951123
write0_held_mv = 799.9964066600287
write1_ns = 0.54672725763605
write1_margin_mv = 422.6815605844598
write1_held_mv = 799.9747793092644
margin_mv = 418.58661718951123
read0_ns = 1.125123392949689
read_held0_mv = 799.9964067059998
read_q0_mv = 31.502021831924992
read_held1_mv = 799.9747753740913
read_q1_mv = 799.9966878980367
halfselect_qb_mv = 78.07788359386862
halfselect_duty_max = 0.997989809140563
halfselect_held1_mv = 799.9747774587812
snm0_mv = 393.75830170635186
snm1_mv = 183.73981320835102
leak_q1_pa = 1.5114522047138257
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.8028347046241078

[nominal.fs]
write0_ns = 0.3833645388746927
write0_margin_mv = 416.51599760984794
write0_held_mv = 799.9999786713691
write1_ns = 0.7170715657414775
write1_margin_mv = 397.5441559447593
write1_held_mv = 796.2167778473407
margin_mv = 397.5441559447593
read0_ns = 2.460368226219174
read_held0_mv = 799.9999786719907
read_q0_mv = 65.5596722106965
read_held1_mv = 796.2167778390121
read_q1_mv = 799.9999878487715
halfselect_qb_mv = 136.33431018935988
halfselect_duty_max = 0.9347437424585223
halfselect_held1_mv = 796.2167780462036
snm0_mv = 450.37469051701515
snm1_mv = 87.18376618885604
leak_q1_pa = 0.09643783167867515
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.41330655653609105

[fault_snm1_mv]
tt = 150.56120738427848
ss = 186.4353986532518
ff = 105.34224537512229
sf = 178.70208803440536
fs = 4.47229772884901
