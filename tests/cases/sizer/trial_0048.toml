# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 48
batch = 3
seed = 1
tier = 2
area_um2 = 6.277150000000001
width_nm = 5555
height_nm = 1130
deck = 0
place = 0
refused = "tier 3 screen: write_t0@ss: 3 of 24 copies miss; write_read_16x2@ss: 3 of 24 copies miss"

[point]
left_type = "nfet_01v8_lvt"
w_left = 730
l1 = 305
l2 = 260
l3 = 215
l4 = 285
l5 = 210
w3 = 715
w5 = 710

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 424.3971318837054
misses = 0
mean = 448.79383198158416
sigma = 11.484501043821746

[screen.rows."hold_snm1@ss"]
worst = 218.7908147954725
misses = 0
mean = 229.67476517826952
sigma = 5.9346899988012645

[screen.rows."read_held0@ss"]
worst = 799.9993100088302
misses = 0
mean = 799.9995655196394
sigma = 0.00010786204410635685

[screen.rows."read_held1@ss"]
worst = 799.6189391748798
misses = 0
mean = 799.7533201940669
sigma = 0.053612709185757126

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 3
mean = 12.560532208990091
sigma = 32.98764665702569

[screen.rows."write_t1@ss"]
worst = 0.722035703313594
misses = 0
mean = 0.6628661524427724
sigma = 0.030939855999866782

[screen.rows."halfselect_held1@ss"]
worst = 799.618939270783
misses = 0
mean = 799.7533203074131
sigma = 0.05361271068515478

[screen.rows."halfselect_duty@ss"]
worst = 0.9995137955993414
misses = 0
mean = 0.99979650004146
sigma = 0.00014884467309170162
edge = 0.999349966022185

[screen.rows."write_read_16x2@ss"]
worst = -101.32797989205345
misses = 3
mean = 333.6993742845614
sigma = 165.3755938215091

[violations]
hold_snm0 = -3.0073442116622067
hold_snm1 = -0.6692477018751479
read_held0 = -7.999946347300951
read_held1 = -7.978579982562485
write_t0 = -0.9916904891065209
write_t1 = -0.9852740227824799
halfselect_held1 = -7.978579982691433
halfselect_duty = -0.6884559587985273
write_read_16x2 = -2.9676884275240822

[nominal]

[nominal.tt]
write0_ns = 0.2358296485013618
write0_margin_mv = 418.0012158558939
write0_held_mv = 799.999636793121
write1_ns = 0.6188407295413043
write1_margin_mv = 424.4741321550222
write1_held_mv = 799.8854973055932
margin_mv = 418.0012158558939
read0_ns = 1.6494566454752544
read_held0_mv = 799.9996368150962
read_q0_mv = 73.21472826445391
read_held1_mv = 799.8854971299127
read_q1_mv = 799.9998110717238
halfselect_qb_mv = 79.63911628883297
halfselect_duty_max = 0.9995169853791595
halfselect_held1_mv = 799.8854972404325
snm0_mv = 472.99965830431285
snm1_mv = 227.7139643922996
leak_q1_pa = 0.3429625521014255
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 11.115578089607974

[nominal.ss]
write0_ns = 0.35330344160299987
write0_margin_mv = 418.19239695237593
write0_held_mv = 799.9995950643737
write1_ns = 0.676745745694646
write1_margin_mv = 423.80284400591927
write1_held_mv = 799.7565775401993
margin_mv = 418.19239695237593
read0_ns = 10.853041623351643
read_held0_mv = 799.9995950835454
read_q0_mv = 57.46459427470011
read_held1_mv = 799.7565772944093
read_q1_mv = 799.9998228870368
halfselect_qb_mv = 79.1127455221944
halfselect_duty_max = 0.999865879304707
halfselect_held1_mv = 799.7565774033077
snm0_mv = 450.7259820981695
snm1_mv = 229.78844815179895
leak_q1_pa = 0.118271202930537
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 17.941764899254796

[nominal.ff]
write0_ns = 0.16024274226661994
write0_margin_mv = 416.9661937850807
write0_held_mv = 799.999645043292
write1_ns = 0.5641867591141647
write1_margin_mv = 410.1467646737894
write1_held_mv = 799.8383375516772
margin_mv = 410.1467646737894
read0_ns = 1.2399142569781958
read_held0_mv = 799.9996450682249
read_q0_mv = 85.94573494385327
read_held1_mv = 799.8383373524935
read_q1_mv = 799.9997808192572
halfselect_qb_mv = 80.62249431997935
halfselect_duty_max = 0.9988875286653638
halfselect_held1_mv = 799.8383374743491
snm0_mv = 486.3757095783149
snm1_mv = 213.74321856425135
leak_q1_pa = 0.9942401938922346
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 3.129085172379183

[nominal.sf]
write0_ns = 0.12683488050901737
write0_margin_mv = 418.482237799528
write0_held_mv = 799.9946346405661
write1_ns = 0.52518562938738
write1_margin_mv = 423.4568897088987
write1_held_mv = 799.9703472047565
margin_mv = 418.482237799528
read0_ns = 2.733521538448457
read_held0_mv = 799.9946347300951
read_q0_mv = 32.81966202179126
read_held1_mv = 799.970343918189
read_q1_mv = 799.9966375112971
halfselect_qb_mv = 79.80421874713218
halfselect_duty_max = 0.9978464497253299
halfselect_held1_mv = 799.9703461414615
snm0_mv = 360.73442116622067
snm1_mv = 184.0944653614826
leak_q1_pa = 1.5342782768429826
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 2.84516333859237

[nominal.fs]
write0_ns = 0.4154755446739493
write0_margin_mv = 414.6349195447266
write0_held_mv = 799.9999746836614
write1_ns = 0.7362988608760048
write1_margin_mv = 396.7688427524082
write1_held_mv = 797.8579982694246
margin_mv = 396.7688427524082
read0_ns = 2.555230173753614
read_held0_mv = 799.9999746843886
read_q0_mv = 60.21053919204739
read_held1_mv = 797.8579982562485
read_q1_mv = 799.9999878397481
halfselect_qb_mv = 90.23421516754857
halfselect_duty_max = 0.9807455958798528
halfselect_held1_mv = 797.8579982691433
snm0_mv = 450.9899632543438
snm1_mv = 126.9247701875148
leak_q1_pa = 0.08694859858497139
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.37263826084903384

[fault_snm1_mv]
tt = 178.50705900837673
ss = 201.96466251586523
ff = 140.43841745641356
sf = 180.57296970244502
fs = 40.47096518059462
