# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 301
batch = 18
seed = 1
tier = 2
area_um2 = 6.484399999999999
width_nm = 5590
height_nm = 1160
deck = 3
place = 1

[point]
left_type = "nfet_01v8"
w_left = 775
l1 = 185
l2 = 335
l3 = 260
l4 = 255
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
worst = 438.88987168307864
misses = 0
mean = 457.6010959195989
sigma = 8.58049732600612

[screen.rows."hold_snm1@ss"]
worst = 215.78647126408964
misses = 0
mean = 238.93777216670392
sigma = 8.76366286432465

[screen.rows."read_held0@ss"]
worst = 799.9996856041271
misses = 0
mean = 799.9998093200647
sigma = 5.3608785719860105e-05

[screen.rows."read_held1@ss"]
worst = 799.4238840257304
misses = 0
mean = 799.6185167865574
sigma = 0.09169285207968564

[screen.rows."write_t0@ss"]
worst = 0.7542446479441978
misses = 0
mean = 0.634499409629829
sigma = 0.05578277909158389

[screen.rows."write_t1@ss"]
worst = 0.7577248658884059
misses = 0
mean = 0.7265661574141701
sigma = 0.020556369438855394

[screen.rows."halfselect_held1@ss"]
worst = 799.4238840638544
misses = 0
mean = 799.6185168090233
sigma = 0.09169285120811543

[screen.rows."halfselect_duty@ss"]
worst = 0.9997336165979505
misses = 0
mean = 0.9999699816883852
sigma = 7.189934382395955e-05
edge = 0.9997542836569133

[screen.rows."write_read_16x2@ss"]
worst = 415.30217811823064
misses = 0
mean = 419.3565329619222
sigma = 0.9484236240705289
read0_ns_mean = 6.708047560894515
read0_ns_sigma = 3.9248672304688417
edge = 18.48264925230104

[violations]
hold_snm0 = -3.2842371822206307
hold_snm1 = -0.4539482701720186
read_held0 = -7.999973065479012
read_held1 = -7.9678330551777155
write_t0 = -0.9838704285449447
write_t1 = -0.9845680687003483
halfselect_held1 = -7.967833055221917
halfselect_duty = -0.5233248853534456
write_read_16x2 = -2.981212508029029

[nominal]

[nominal.tt]
write0_ns = 0.4507960512187701
write0_margin_mv = 421.2799049205843
write0_held_mv = 799.9998059506765
write1_ns = 0.6315006869701705
write1_margin_mv = 424.3427130796974
write1_held_mv = 799.8364574392003
margin_mv = 421.2799049205843
read0_ns = 3.5260705567121704
read_held0_mv = 799.9998059565281
read_q0_mv = 50.721486733948225
read_held1_mv = 799.8364573813732
read_q1_mv = 799.9999779090705
halfselect_qb_mv = 81.60790580666452
halfselect_duty_max = 0.9995031664147973
halfselect_held1_mv = 799.8364573945682
snm0_mv = 465.3025071078035
snm1_mv = 226.47599819461757
leak_q1_pa = 0.02209907604133754
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 0.7162414786703212

[nominal.ss]
write0_ns = 0.621199038165285
write0_margin_mv = 419.54863015032464
write0_held_mv = 799.999799407849
write1_ns = 0.7200260706720059
write1_margin_mv = 423.4084015783504
write1_held_mv = 799.6659874804893
margin_mv = 419.54863015032464
read0_ns = 5.035169733828525
read_held0_mv = 799.9997994152357
read_q0_mv = 49.57516984996618
read_held1_mv = 799.6659870753076
read_q1_mv = 799.9999649866907
halfselect_qb_mv = 80.92870007416046
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6659870919345
snm0_mv = 457.2610781207485
snm1_mv = 240.9135116005094
leak_q1_pa = 0.01515801373308534
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.2994736842105263

[nominal.ff]
write0_ns = 0.33709134835679144
write0_margin_mv = 421.4102070754275
write0_held_mv = 799.9997969130953
write1_ns = 0.5885369720955396
write1_margin_mv = 411.1243472731764
write1_held_mv = 799.7836053487674
margin_mv = 411.1243472731764
read0_ns = 2.4959550312759973
read_held0_mv = 799.9997969184161
read_q0_mv = 51.62294087758709
read_held1_mv = 799.7836053413489
read_q1_mv = 799.9999851641082
halfselect_qb_mv = 83.30322681595332
halfselect_duty_max = 0.9982715267688036
halfselect_held1_mv = 799.7836053512747
snm0_mv = 465.0016145243702
snm1_mv = 198.91416578325843
leak_q1_pa = 0.03509454012118329
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 0.11044937256539815

[nominal.sf]
write0_ns = 0.27408428842047705
write0_margin_mv = 421.70988406648075
write0_held_mv = 799.9973064944705
write1_ns = 0.5697909304746815
write1_margin_mv = 423.3606934457504
write1_held_mv = 799.9650275640541
margin_mv = 421.70988406648075
read0_ns = 1.9079720751599325
read_held0_mv = 799.9973065479012
read_q0_mv = 36.77789220079914
read_held1_mv = 799.9650271870588
read_q1_mv = 799.9994938942731
halfselect_qb_mv = 81.56813780989775
halfselect_duty_max = 0.9990509487688541
halfselect_held1_mv = 799.9650275549407
snm0_mv = 388.4237182220631
snm1_mv = 209.30088025488408
leak_q1_pa = 0.11134582839078533
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.20648057524333724

[nominal.fs]
write0_ns = 0.8064785727527699
write0_margin_mv = 414.63700518301187
write0_held_mv = 799.999985846372
write1_ns = 0.7715965649825876
write1_margin_mv = 398.12125080290286
write1_held_mv = 796.7833038435017
margin_mv = 398.12125080290286
read0_ns = 7.721767344106439
read_held0_mv = 799.9999858466246
read_q0_mv = 52.18601708113902
read_held1_mv = 796.7833055177715
read_q1_mv = 799.9999982801173
halfselect_qb_mv = 108.2931556632345
halfselect_duty_max = 0.9642324885353446
halfselect_held1_mv = 796.7833055221918
snm0_mv = 410.16735253061546
snm1_mv = 105.39482701720186
leak_q1_pa = 0.013759826611448034
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.058970908577248765

[fault_snm1_mv]
tt = 147.78500446965674
ss = 185.2137192212869
ff = 102.88231593780564
sf = 199.4060295523635
fs = 9.28953561508102
