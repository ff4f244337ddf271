# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 49
batch = 3
seed = 1
tier = 2
area_um2 = 6.1446000000000005
width_nm = 5390
height_nm = 1140
deck = 0
place = 1
refused = "tier 3 screen: write_t0@ss: 1 of 24 copies miss; write_read_16x2@ss: 1 of 24 copies miss"

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 225
l2 = 335
l3 = 245
l4 = 150
l5 = 195
w3 = 595
w5 = 885

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = false

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 430.3097232578747
misses = 0
mean = 452.17844342238396
sigma = 9.925746615260156

[screen.rows."hold_snm1@ss"]
worst = 208.94319485486034
misses = 0
mean = 234.01353532573674
sigma = 8.905891939388342

[screen.rows."read_held0@ss"]
worst = 799.9994116213052
misses = 0
mean = 799.9996787324134
sigma = 0.00010574573072094274

[screen.rows."read_held1@ss"]
worst = 799.1168696125536
misses = 0
mean = 799.4596667668861
sigma = 0.1585073604822002

[screen.rows."write_t0@ss"]
worst = 98.0
misses = 1
mean = 4.6983783003748
sigma = 19.87324191931836

[screen.rows."write_t1@ss"]
worst = 0.8558079920518082
misses = 0
mean = 0.7726066430139339
sigma = 0.04157032399192239

[screen.rows."halfselect_held1@ss"]
worst = 799.1168697094079
misses = 0
mean = 799.4596667994057
sigma = 0.1585073650782895

[screen.rows."halfselect_duty@ss"]
worst = 0.9993638675659895
misses = 0
mean = 0.9998829789304485
sigma = 0.00022243333381785895
edge = 0.999215678928995

[screen.rows."write_read_16x2@ss"]
worst = 11.506728112195052
misses = 1
mean = 393.00644672579745
sigma = 90.12222872554011

[violations]
hold_snm0 = -2.8291543699611124
hold_snm1 = -0.49080844166198534
read_held0 = -7.999864361107583
read_held1 = -7.963646774073247
write_t0 = -0.9839793963855129
write_t1 = -0.9831389708844628
halfselect_held1 = -7.963646774278452
halfselect_duty = -0.5918603641390796
write_read_16x2 = -2.977886474600997

[nominal]

[nominal.tt]
write0_ns = 0.44107371992033784
write0_margin_mv = 420.95847070928676
write0_held_mv = 799.9993204161958
write1_ns = 0.6227236140942267
write1_margin_mv = 424.01394219079447
write1_held_mv = 799.8688197118333
margin_mv = 420.95847070928676
read0_ns = 3.529246183925281
read_held0_mv = 799.9993204361707
read_q0_mv = 51.4436250952344
read_held1_mv = 799.868819703097
read_q1_mv = 799.9999627069528
halfselect_qb_mv = 110.21782744572809
halfselect_duty_max = 0.9993848251178861
halfselect_held1_mv = 799.8688197428761
snm0_mv = 451.84050856323125
snm1_mv = 232.8822704545997
leak_q1_pa = 0.04139397158375857
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 1.3415981446341978

[nominal.ss]
write0_ns = 0.6246660404752511
write0_margin_mv = 419.20609733742936
write0_held_mv = 799.9996592342143
write1_ns = 0.755500859813182
write1_margin_mv = 423.12063824514047
write1_held_mv = 799.5439652575586
margin_mv = 419.20609733742936
read0_ns = 5.826028160136389
read_held0_mv = 799.9996592448182
read_q0_mv = 48.46441617674874
read_held1_mv = 799.5439645430931
read_q1_mv = 799.9999412997968
halfselect_qb_mv = 102.623985572588
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.5439645971175
snm0_mv = 451.03262149139294
snm1_mv = 236.2434776472559
leak_q1_pa = 0.02523068559634467
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 3.8275

[nominal.ff]
write0_ns = 0.3091260694452824
write0_margin_mv = 421.0685069484597
write0_held_mv = 799.9979109729728
write1_ns = 0.5442720146243687
write1_margin_mv = 410.7231451546919
write1_held_mv = 799.8534655627719
margin_mv = 410.7231451546919
read0_ns = 2.527767871806816
read_held0_mv = 799.9979110314716
read_q0_mv = 54.07297750921033
read_held1_mv = 799.8534655500647
read_q1_mv = 799.9999733719421
halfselect_qb_mv = 123.43754526567325
halfselect_duty_max = 0.9990650229156017
halfselect_held1_mv = 799.8534655851405
snm0_mv = 445.4174104754646
snm1_mv = 224.27312760161678
leak_q1_pa = 0.07390117164052246
peer_leak_pa = 0.31774149283902986
leak_ratio_q1 = 0.2325826916095007

[nominal.sf]
write0_ns = 0.26103860344228735
write0_margin_mv = 421.5220370377916
write0_held_mv = 799.9864357872882
write1_ns = 0.5382835499674314
write1_margin_mv = 423.010458483471
write1_held_mv = 799.9794280628381
margin_mv = 421.5220370377916
read0_ns = 2.0972824594603594
read_held0_mv = 799.9864361107583
read_q0_mv = 40.87382755961885
read_held1_mv = 799.9794277957619
read_q1_mv = 799.9992580721602
halfselect_qb_mv = 110.70781233328431
halfselect_duty_max = 0.9969627987593412
halfselect_held1_mv = 799.9794287395025
snm0_mv = 342.9154369961112
snm1_mv = 209.71419774633455
leak_q1_pa = 0.19388136929254784
peer_leak_pa = 0.5392584165667125
leak_ratio_q1 = 0.3595333208277566

[nominal.fs]
write0_ns = 0.8010301807243572
write0_margin_mv = 414.1495567063067
write0_held_mv = 799.9999655025463
write1_ns = 0.8430514557768589
write1_margin_mv = 397.7886474600997
write1_held_mv = 796.364673545031
margin_mv = 397.7886474600997
read0_ns = 7.159171266338333
read_held0_mv = 799.9999655031482
read_q0_mv = 48.03941808706203
read_held1_mv = 796.3646774073247
read_q1_mv = 799.999997354947
halfselect_qb_mv = 132.9664902998237
halfselect_duty_max = 0.971086036413908
halfselect_held1_mv = 796.3646774278452
snm0_mv = 416.0576713507425
snm1_mv = 109.08084416619853
leak_q1_pa = 0.01857086533163521
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.0795897239548871

[fault_snm1_mv]
tt = 133.32665749940418
ss = 142.7987795398271
ff = 122.30774522280393
sf = 198.69063444631212
fs = 4.47773255208813e-07
