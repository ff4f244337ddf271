# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 266
batch = 16
seed = 1
tier = 2
area_um2 = 5.79405
width_nm = 5415
height_nm = 1070
deck = 2
place = 1

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 275
l3 = 200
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
worst = 430.01606182014876
misses = 0
mean = 447.49744384471904
sigma = 9.191332743130083

[screen.rows."hold_snm1@ss"]
worst = 221.37287873481188
misses = 0
mean = 247.7683825939268
sigma = 9.616285685296317

[screen.rows."read_held0@ss"]
worst = 799.9997086137232
misses = 0
mean = 799.9998257554041
sigma = 4.9909297375211606e-05

[screen.rows."read_held1@ss"]
worst = 799.362264532034
misses = 0
mean = 799.582309695249
sigma = 0.1033734487420055

[screen.rows."write_t0@ss"]
worst = 0.7571614089134115
misses = 0
mean = 0.6134188607238565
sigma = 0.06600867570671073

[screen.rows."write_t1@ss"]
worst = 0.7552420006063159
misses = 0
mean = 0.7210887082045847
sigma = 0.021966763909034834

[screen.rows."halfselect_held1@ss"]
worst = 799.362264554242
misses = 0
mean = 799.5823097085885
sigma = 0.10337344870490331

[screen.rows."halfselect_duty@ss"]
worst = 0.999419279396534
misses = 0
mean = 0.9999644746615862
sigma = 0.00012868398263918832
edge = 0.9995784227136687

[screen.rows."write_read_16x2@ss"]
worst = 416.76713181824
misses = 0
mean = 417.64699990101684
sigma = 0.4014747563935405
read0_ns_mean = 5.83482076265008
read0_ns_sigma = 2.307776611361065
edge = 12.758150596733273

[violations]
hold_snm0 = -3.103550081310999
hold_snm1 = -0.44509391975848983
read_held0 = -7.99997472510257
read_held1 = -7.965792581996225
write_t0 = -0.9831907872840224
write_t1 = -0.9846910700948632
halfselect_held1 = -7.965792582019919
halfselect_duty = -0.5056089600026603
write_read_16x2 = -2.9725786485404044

[nominal]

[nominal.tt]
write0_ns = 0.4255085596669286
write0_margin_mv = 419.27947522580007
write0_held_mv = 799.9998202475556
write1_ns = 0.6284806582694387
write1_margin_mv = 424.6876213828301
write1_held_mv = 799.8247168459073
margin_mv = 419.27947522580007
read0_ns = 3.4075104950295128
read_held0_mv = 799.9998202529094
read_q0_mv = 51.27339503085999
read_held1_mv = 799.8247168541328
read_q1_mv = 799.9999876680241
halfselect_qb_mv = 81.66207075962545
halfselect_duty_max = 0.9995981780812144
halfselect_held1_mv = 799.8247168611094
snm0_mv = 445.22305574435205
snm1_mv = 231.71440465827772
leak_q1_pa = 0.027020276286868393
peer_leak_pa = 0.030852924381985503
leak_ratio_q1 = 0.8757768292021314

[nominal.ss]
write0_ns = 0.5993015786428284
write0_margin_mv = 417.6511570855923
write0_held_mv = 799.9998164365038
write1_ns = 0.7131411395035201
write1_margin_mv = 423.87391748280135
write1_held_mv = 799.6360258679562
margin_mv = 417.6511570855923
read0_ns = 4.870569651279482
read_held0_mv = 799.9998164426437
read_q0_mv = 50.12684473829487
read_held1_mv = 799.6360258716725
read_q1_mv = 799.9999791396476
halfselect_qb_mv = 81.13286825007994
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.6360258837732
snm0_mv = 447.6842622342628
snm1_mv = 250.30058517300708
leak_q1_pa = 0.017857026621270755
peer_leak_pa = 0.006591840788494618
leak_ratio_q1 = 2.708959028931397

[nominal.ff]
write0_ns = 0.3207549122824105
write0_margin_mv = 419.2732987554027
write0_held_mv = 799.9998097954648
write1_ns = 0.5859104208570614
write1_margin_mv = 410.487440809043
write1_held_mv = 799.776076999382
margin_mv = 410.487440809043
read0_ns = 2.416551299044542
read_held0_mv = 799.9998098004777
read_q0_mv = 52.08429751628296
read_held1_mv = 799.7760769909564
read_q1_mv = 799.9999918197176
halfselect_qb_mv = 83.29923994845849
halfselect_duty_max = 0.9983588615432382
halfselect_held1_mv = 799.7760769956661
snm0_mv = 435.25610951541375
snm1_mv = 200.70467546907676
leak_q1_pa = 0.04426992626649362
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.13932686559423035

[nominal.sf]
write0_ns = 0.24867330889408734
write0_margin_mv = 419.5017197143549
write0_held_mv = 799.9974724600331
write1_ns = 0.5649748319100496
write1_margin_mv = 423.84583846214986
write1_held_mv = 799.9630327305817
margin_mv = 419.5017197143549
read0_ns = 1.6934633403900392
read_held0_mv = 799.997472510257
read_q0_mv = 37.39867596568888
read_held1_mv = 799.9630324267893
read_q1_mv = 799.9996285474501
halfselect_qb_mv = 81.53902653173796
halfselect_duty_max = 0.9994237208738923
halfselect_held1_mv = 799.9630326796956
snm0_mv = 389.2883451162286
snm1_mv = 224.34683191249712
leak_q1_pa = 0.14903247906594697
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.27636560596455695

[nominal.fs]
write0_ns = 0.8404606357988769
write0_margin_mv = 412.4353783318769
write0_held_mv = 799.999986888739
write1_ns = 0.7654464952568389
write1_margin_mv = 397.25786485404046
write1_held_mv = 796.5792582295658
margin_mv = 397.25786485404046
read0_ns = 7.868725066096559
read_held0_mv = 799.9999868890078
read_q0_mv = 49.79968801251373
read_held1_mv = 796.5792581996225
read_q1_mv = 799.9999991843125
halfselect_qb_mv = 112.36088600756356
halfselect_duty_max = 0.9624608960002661
halfselect_held1_mv = 796.5792582019919
snm0_mv = 370.3550081310999
snm1_mv = 104.50939197584898
leak_q1_pa = 0.01440599475791145
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06173998160567113

[fault_snm1_mv]
tt = 154.28150093238045
ss = 192.38024946253861
ff = 109.7400268321396
sf = 213.33353344793667
fs = 15.024637681240884
