# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 186
batch = 11
seed = 1
tier = 2
area_um2 = 6.1438500000000005
width_nm = 4995
height_nm = 1230
deck = 2
place = 0

[point]
left_type = "nfet_01v8"
w_left = 680
l1 = 280
l2 = 325
l3 = 215
l4 = 335
l5 = 180
w3 = 445
w5 = 740

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 443.18427590215015
misses = 0
mean = 463.4364627564563
sigma = 8.734945867630444

[screen.rows."hold_snm1@ss"]
worst = 217.18248010252103
misses = 0
mean = 242.51160270293582
sigma = 9.192708769634107

[screen.rows."read_held0@ss"]
worst = 799.9995956508163
misses = 0
mean = 799.9997477624443
sigma = 7.172182993082e-05

[screen.rows."read_held1@ss"]
worst = 799.6424784727507
misses = 0
mean = 799.7611603046356
sigma = 0.05440143390319165

[screen.rows."write_t0@ss"]
worst = 0.6710347109292254
misses = 0
mean = 0.5639948608389739
sigma = 0.05208016852072888

[screen.rows."write_t1@ss"]
worst = 0.7495135533164472
misses = 0
mean = 0.7200315850725776
sigma = 0.019133850276296733

[screen.rows."halfselect_held1@ss"]
worst = 799.6424785218339
misses = 0
mean = 799.7611603374966
sigma = 0.054401432830174914

[screen.rows."halfselect_duty@ss"]
worst = 0.9994326774030924
misses = 0
mean = 0.9999291952311372
sigma = 0.00016407284611325267
edge = 0.9994369766927974

[screen.rows."write_read_16x2@ss"]
worst = 416.6542981686115
misses = 0
mean = 417.46294018072786
sigma = 0.38376319244225565
read0_ns_mean = 5.673555499440745
read0_ns_sigma = 2.821395043768301
edge = 14.137740630745647

[violations]
hold_snm0 = -3.3528781787586515
hold_snm1 = -0.25210446626204513
read_held0 = -7.999967569760674
read_held1 = -7.958127964673501
write_t0 = -0.9859163128732967
write_t1 = -0.9848638982694766
halfselect_held1 = -7.958127965999185
halfselect_duty = -0.184090069442987
write_read_16x2 = -2.9832292861109

[nominal]

[nominal.tt]
write0_ns = 0.3942881886553167
write0_margin_mv = 419.0752356278702
write0_held_mv = 799.9997675209595
write1_ns = 0.6316685293187874
write1_margin_mv = 421.68402011776465
write1_held_mv = 799.8832414119656
margin_mv = 419.0752356278702
read0_ns = 3.6509722219324345
read_held0_mv = 799.9997675280333
read_q0_mv = 53.937098525969986
read_held1_mv = 799.8832413739101
read_q1_mv = 799.9999570620193
halfselect_qb_mv = 77.98434838785465
halfselect_duty_max = 0.9993499256670475
halfselect_held1_mv = 799.8832413955533
snm0_mv = 466.7127306929564
snm1_mv = 223.3475996052565
leak_q1_pa = 0.07289766842064704
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 2.362747450391145

[nominal.ss]
write0_ns = 0.5588412392413709
write0_margin_mv = 417.461784501161
write0_held_mv = 799.9997367099688
write1_ns = 0.7134277897099963
write1_margin_mv = 420.70928769505025
write1_held_mv = 799.7892211220587
margin_mv = 417.461784501161
read0_ns = 4.470965585372397
read_held0_mv = 799.9997367179342
read_q0_mv = 49.105493044125645
read_held1_mv = 799.7892210765152
read_q1_mv = 799.9999407843576
halfselect_qb_mv = 77.51954739481
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.7892211058689
snm0_mv = 463.73052815260877
snm1_mv = 244.36976721333718
leak_q1_pa = 0.040808759185548035
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 6.190696847544807

[nominal.ff]
write0_ns = 0.2680726330966863
write0_margin_mv = 419.04980395314385
write0_held_mv = 799.9997682543762
write1_ns = 0.5843485836308417
write1_margin_mv = 410.30057126039674
write1_held_mv = 799.774151298208
margin_mv = 410.30057126039674
read0_ns = 2.6614694435280626
read_held0_mv = 799.9997682610505
read_q0_mv = 58.612022717381336
read_held1_mv = 799.7741512622928
read_q1_mv = 799.9999669251777
halfselect_qb_mv = 79.35388622993325
halfselect_duty_max = 0.9972951347008348
halfselect_held1_mv = 799.7741512781563
snm0_mv = 458.06755948895517
snm1_mv = 188.97819071478864
leak_q1_pa = 0.13503394090134593
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.42497586721708763

[nominal.sf]
write0_ns = 0.2288237457636093
write0_margin_mv = 419.7663140476643
write0_held_mv = 799.996756894765
write1_ns = 0.569589858304866
write1_margin_mv = 420.37577511958625
write1_held_mv = 799.9749295850274
margin_mv = 419.7663140476643
read0_ns = 1.8303204428605966
read_held0_mv = 799.9967569760674
read_q0_mv = 43.785248580934606
read_held1_mv = 799.9749286750546
read_q1_mv = 799.9990967875731
halfselect_qb_mv = 77.94698450398747
halfselect_duty_max = 0.9993323879316449
halfselect_held1_mv = 799.9749291913001
snm0_mv = 395.28781787586513
snm1_mv = 215.5429738485584
leak_q1_pa = 0.30959592375925526
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.5741171030354802

[nominal.fs]
write0_ns = 0.704184356335162
write0_margin_mv = 412.0502540394456
write0_held_mv = 799.9999814773331
write1_ns = 0.7568050865261711
write1_margin_mv = 398.32292861109
write1_held_mv = 795.8127964806055
margin_mv = 398.32292861109
read0_ns = 7.115770327382023
read_held0_mv = 799.9999814775973
read_q0_mv = 46.110695834831
read_held1_mv = 795.8127964673502
read_q1_mv = 799.9999969923902
halfselect_qb_mv = 166.88503305004735
halfselect_duty_max = 0.9303090069442987
halfselect_held1_mv = 795.8127965999184
snm0_mv = 397.92350760684764
snm1_mv = 85.21044662620452
leak_q1_pa = 0.03610766263006032
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.1547471357630079

[fault_snm1_mv]
tt = 156.12323886191618
ss = 196.5651750432607
ff = 110.69292158658068
sf = 208.1050768751122
fs = 6.658796140602655
