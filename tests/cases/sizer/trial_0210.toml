# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 210
batch = 13
seed = 1
tier = 2
area_um2 = 5.8482
width_nm = 5415
height_nm = 1080
deck = 0
place = 2

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 200
l2 = 310
l3 = 205
l4 = 255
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
worst = 433.15682806917226
misses = 0
mean = 450.80265501289625
sigma = 8.764824195725385

[screen.rows."hold_snm1@ss"]
worst = 220.35374991890745
misses = 0
mean = 246.17486633945543
sigma = 9.342761627814754

[screen.rows."read_held0@ss"]
worst = 799.9997085341239
misses = 0
mean = 799.9998256841969
sigma = 4.991202530226667e-05

[screen.rows."read_held1@ss"]
worst = 799.3622559720349
misses = 0
mean = 799.5823038736951
sigma = 0.10337366174192661

[screen.rows."write_t0@ss"]
worst = 0.7412947009997044
misses = 0
mean = 0.6153425071436409
sigma = 0.057984607536231726

[screen.rows."write_t1@ss"]
worst = 0.7570790712980369
misses = 0
mean = 0.7245359916915272
sigma = 0.021098158524382668

[screen.rows."halfselect_held1@ss"]
worst = 799.362255997806
misses = 0
mean = 799.5823038905429
sigma = 0.10337366086302041

[screen.rows."halfselect_duty@ss"]
worst = 0.9994199527427554
misses = 0
mean = 0.9999503849151855
sigma = 0.00014235472482942153
edge = 0.9995233207406973

[screen.rows."write_read_16x2@ss"]
worst = 417.91273023876965
misses = 0
mean = 418.79055702309563
sigma = 0.39519910040887324
read0_ns_mean = 5.704385398409518
read0_ns_sigma = 2.2474496497747767
edge = 12.446734347733848

[violations]
hold_snm0 = -3.18422560453102
hold_snm1 = -0.4413455758428731
read_held0 = -7.999974721784122
read_held1 = -7.965792579183957
write_t0 = -0.9838728536661896
write_t1 = -0.9846476422619247
halfselect_held1 = -7.965792579218203
halfselect_duty = -0.5061319907605644
write_read_16x2 = -2.973318745191814

[nominal]

[nominal.tt]
write0_ns = 0.429442955363049
write0_margin_mv = 420.5031279480166
write0_held_mv = 799.9998200898317
write1_ns = 0.6303853454965633
write1_margin_mv = 424.6122772541582
write1_held_mv = 799.8247125742851
margin_mv = 420.5031279480166
read0_ns = 3.3909088140017616
read_held0_mv = 799.9998200955833
read_q0_mv = 51.3934245165239
read_held1_mv = 799.8247125719499
read_q1_mv = 799.9999833881487
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9994638068601489
halfselect_held1_mv = 799.8247125814917
snm0_mv = 450.2698303708511
snm1_mv = 230.719302284363
leak_q1_pa = 0.03298555005526449
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 1.069122318742796

[nominal.ss]
write0_ns = 0.6029780999603744
write0_margin_mv = 418.7946814715309
write0_held_mv = 799.9998163589328
write1_ns = 0.7171297722677821
write1_margin_mv = 423.7876578751442
write1_held_mv = 799.6360204168842
margin_mv = 418.7946814715309
read0_ns = 4.770865452858757
read_held0_mv = 799.9998163646
read_q0_mv = 49.32561302654559
read_held1_mv = 799.6360203751648
read_q1_mv = 799.9999736337614
halfselect_qb_mv = 81.13020555969757
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360203897441
snm0_mv = 450.8684526786936
snm1_mv = 248.56921678972265
leak_q1_pa = 0.020889973778581705
peer_leak_pa = 0.006593575511970595
leak_ratio_q1 = 3.1682315218284964

[nominal.ff]
write0_ns = 0.32187918436593854
write0_margin_mv = 420.55142295808986
write0_held_mv = 799.9998095134657
write1_ns = 0.5866796497202529
write1_margin_mv = 410.5285281796701
write1_held_mv = 799.7760734213948
margin_mv = 410.5285281796701
read0_ns = 2.415851043852726
read_held0_mv = 799.9998095186407
read_q0_mv = 53.09531610144313
read_held1_mv = 799.7760734085174
read_q1_mv = 799.9999882478395
halfselect_qb_mv = 83.29728277266562
halfselect_duty_max = 0.998297918587923
halfselect_held1_mv = 799.7760734153784
snm0_mv = 441.64751016043084
snm1_mv = 200.17051658773244
leak_q1_pa = 0.05663893833107725
peer_leak_pa = 0.31774344440294033
leak_ratio_q1 = 0.17825368022149232

[nominal.sf]
write0_ns = 0.2564545018254094
write0_margin_mv = 420.87231224659246
write0_held_mv = 799.997472122638
write1_ns = 0.567250079120015
write1_margin_mv = 423.7482105547561
write1_held_mv = 799.9629542050691
margin_mv = 420.87231224659246
read0_ns = 1.7490486251987107
read_held0_mv = 799.9974721784122
read_q0_mv = 38.51908293358405
read_held1_mv = 799.9629538550151
read_q1_mv = 799.9995499796573
halfselect_qb_mv = 81.53902653173796
halfselect_duty_max = 0.9993692059069872
halfselect_held1_mv = 799.9629541547034
snm0_mv = 389.561978471826
snm1_mv = 222.22139289515002
leak_q1_pa = 0.17055497639195671
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.31627689277030896

[nominal.fs]
write0_ns = 0.8063573166905229
write0_margin_mv = 413.7192971973801
write0_held_mv = 799.99998687734
write1_ns = 0.7676178869037642
write1_margin_mv = 397.3318745191814
write1_held_mv = 796.5792579758968
margin_mv = 397.3318745191814
read0_ns = 7.3041697328264235
read_held0_mv = 799.9999868776255
read_q0_mv = 49.578942192208
read_held1_mv = 796.5792579183957
read_q1_mv = 799.9999989189987
halfselect_qb_mv = 112.60545144804098
halfselect_duty_max = 0.9625131990760565
halfselect_held1_mv = 796.5792579218203
snm0_mv = 378.422560453102
snm1_mv = 104.13455758428731
leak_q1_pa = 0.01584474738913766
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.0679060647175808

[fault_snm1_mv]
tt = 153.925993949672
ss = 191.76152554193592
ff = 109.42676373253984
sf = 211.6238979702262
fs = 14.595827894562559
