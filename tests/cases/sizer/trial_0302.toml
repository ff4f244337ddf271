# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 302
batch = 18
seed = 1
tier = 2
area_um2 = 5.243
width_nm = 4900
height_nm = 1070
deck = 3
place = 2

[point]
left_type = "nfet_01v8"
w_left = 530
l1 = 185
l2 = 275
l3 = 215
l4 = 255
l5 = 195
w3 = 555
w5 = 835

[screen]
copies = 24
corner = "ss"
seed = 2001
passed = true

[screen.rows]

[screen.rows."hold_snm0@ss"]
worst = 437.90167456526314
misses = 0
mean = 457.12976077344194
sigma = 11.52811367671427

[screen.rows."hold_snm1@ss"]
worst = 207.39428675854717
misses = 0
mean = 237.7601747113577
sigma = 11.439025952316486

[screen.rows."read_held0@ss"]
worst = 799.9997702512769
misses = 0
mean = 799.9998728569361
sigma = 4.107719563369541e-05

[screen.rows."read_held1@ss"]
worst = 798.9374098696512
misses = 0
mean = 799.3456792643259
sigma = 0.18900603636005198

[screen.rows."write_t0@ss"]
worst = 0.7794031944710085
misses = 0
mean = 0.5965591921889916
sigma = 0.0827499179730989

[screen.rows."write_t1@ss"]
worst = 0.8012236896612848
misses = 0
mean = 0.7412084266556965
sigma = 0.027491019474562534

[screen.rows."halfselect_held1@ss"]
worst = 798.9374099080233
misses = 0
mean = 799.3456792638686
sigma = 0.18900601721637744

[screen.rows."halfselect_duty@ss"]
worst = 0.9958071270957589
misses = 0
mean = 0.998808424687013
sigma = 0.0009465271783786271
edge = 0.9959688431518772

[screen.rows."write_read_16x2@ss"]
worst = 241.9367708200747
misses = 0
mean = 409.2921301765194
sigma = 35.649572761478474
read0_ns_mean = 8.225155002419516
read0_ns_sigma = 5.939667509842769
edge = 26.04415753194782

[violations]
hold_snm0 = -3.2748453728991134
hold_snm1 = -0.24078620583647492
read_held0 = -7.999978261836686
read_held1 = -7.947896770574255
write_t0 = -0.9848233909062223
write_t1 = -0.9841190014348831
halfselect_held1 = -7.947896792212844
halfselect_duty = -0.13276056101918177
write_read_16x2 = -2.9596934035906406

[nominal]

[nominal.tt]
write0_ns = 0.39433865771479226
write0_margin_mv = 418.07816766884224
write0_held_mv = 799.9998650541896
write1_ns = 0.6329471339511485
write1_margin_mv = 424.9360893629739
write1_held_mv = 799.7589748801365
margin_mv = 418.07816766884224
read0_ns = 3.3332405330583725
read_held0_mv = 799.9998650598718
read_q0_mv = 62.06798418922116
read_held1_mv = 799.7589747694108
read_q1_mv = 799.9999565467028
halfselect_qb_mv = 81.84213101918316
halfselect_duty_max = 0.99878098256886
halfselect_held1_mv = 799.7589747939245
snm0_mv = 462.8126809412079
snm1_mv = 218.50847965345977
leak_q1_pa = 0.06356655653239063
peer_leak_pa = 0.030854225424592485
leak_ratio_q1 = 2.060222081664207

[nominal.ss]
write0_ns = 0.5806491490993615
write0_margin_mv = 416.58853429845465
write0_held_mv = 799.9998657973312
write1_ns = 0.7326161235166211
write1_margin_mv = 424.3872920704026
write1_held_mv = 799.4460149250978
margin_mv = 416.58853429845465
read0_ns = 5.678436914460022
read_held0_mv = 799.9998658033411
read_q0_mv = 58.8622846456614
read_held1_mv = 799.4460147524505
read_q1_mv = 799.9999730250746
halfselect_qb_mv = 81.94861792242538
halfselect_duty_max = 0.9994502468034625
halfselect_held1_mv = 799.4460147666811
snm0_mv = 457.4318443998708
snm1_mv = 241.21590606019268
leak_q1_pa = 0.015144352785712023
peer_leak_pa = 0.006591949208711867
leak_ratio_q1 = 2.2974013157894735

[nominal.ff]
write0_ns = 0.262525357467565
write0_margin_mv = 417.58501919553953
write0_held_mv = 799.9998502876696
write1_ns = 0.5827576829344991
write1_margin_mv = 409.5100479225834
write1_held_mv = 799.7288953761529
margin_mv = 409.5100479225834
read0_ns = 2.1773823469677325
read_held0_mv = 799.9998502935588
read_q0_mv = 65.42314982399844
read_held1_mv = 799.7288953050671
read_q1_mv = 799.999892600713
halfselect_qb_mv = 83.37111995306967
halfselect_duty_max = 0.9969049822539091
halfselect_held1_mv = 799.7288953619286
snm0_mv = 462.34768877286746
snm1_mv = 185.4128127168296
leak_q1_pa = 0.41585224846985014
peer_leak_pa = 0.31774322756250584
leak_ratio_q1 = 1.3087682518364439

[nominal.sf]
write0_ns = 0.22068143582292699
write0_margin_mv = 417.8073401908959
write0_held_mv = 799.997826125679
write1_ns = 0.5646021107425412
write1_margin_mv = 424.0038800757556
write1_held_mv = 799.95140159581
margin_mv = 417.8073401908959
read0_ns = 1.6724064076694276
read_held0_mv = 799.9978261836686
read_q0_mv = 43.207821525871715
read_held1_mv = 799.9514006595965
read_q1_mv = 799.9983991562118
halfselect_qb_mv = 81.31514947986636
halfselect_duty_max = 0.998594050295651
halfselect_held1_mv = 799.9514016870529
snm0_mv = 396.6660730981556
snm1_mv = 202.73473685333647
leak_q1_pa = 0.5234844675794381
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.9707536919784565

[nominal.fs]
write0_ns = 0.7588304546888853
write0_margin_mv = 409.86683125173244
write0_held_mv = 799.9999907829078
write1_ns = 0.7940499282558449
write1_margin_mv = 395.96934035906406
write1_held_mv = 794.7896774008594
margin_mv = 395.96934035906406
read0_ns = 8.96886565784635
read_held0_mv = 799.9999907831617
read_q0_mv = 61.96978675360132
read_held1_mv = 794.7896770574255
read_q1_mv = 799.9999981356319
halfselect_qb_mv = 220.71119929453278
halfselect_duty_max = 0.9251760561019182
halfselect_held1_mv = 794.7896792212844
snm0_mv = 387.4845372899113
snm1_mv = 84.07862058364749
leak_q1_pa = 0.01829569482025839
peer_leak_pa = 0.2333324505832124
leak_ratio_q1 = 0.07841041730170177

[fault_snm1_mv]
tt = 181.16572925377605
ss = 211.9100297407687
ff = 144.43550278709517
sf = 200.16604681215492
fs = 32.12692521601237
