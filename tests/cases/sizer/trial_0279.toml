# A sizer case, written by python3 -m purl_tiles.sizer (python3 -m purl_tiles.sizer search --trials 320 --batch 16 --seed 1 --jobs 8)
trial = 279
batch = 17
seed = 1
tier = 2
area_um2 = 5.57745
width_nm = 5415
height_nm = 1030
deck = 1
place = 3

[point]
left_type = "nfet_01v8"
w_left = 730
l1 = 185
l2 = 250
l3 = 215
l4 = 160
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
worst = 427.29111879741805
misses = 0
mean = 445.79126561485305
sigma = 9.193198984370769

[screen.rows."hold_snm1@ss"]
worst = 212.53432344712377
misses = 0
mean = 240.67332882210886
sigma = 10.039719542723052

[screen.rows."read_held0@ss"]
worst = 799.9995831082474
misses = 0
mean = 799.9997696465864
sigma = 7.345546744871585e-05

[screen.rows."read_held1@ss"]
worst = 799.0345544189254
misses = 0
mean = 799.4042540615554
sigma = 0.17096205661304933

[screen.rows."write_t0@ss"]
worst = 0.8528415475531386
misses = 0
mean = 0.6639432843863774
sigma = 0.08715574625117851

[screen.rows."write_t1@ss"]
worst = 0.8461996277076622
misses = 0
mean = 0.7688102641754089
sigma = 0.037976634213783174

[screen.rows."halfselect_held1@ss"]
worst = 799.0345544553282
misses = 0
mean = 799.4042540842031
sigma = 0.1709620555288705

[screen.rows."halfselect_duty@ss"]
worst = 0.9993351055309176
misses = 0
mean = 0.9999131817603484
sigma = 0.0002110892362488816
edge = 0.9992799140516018

[screen.rows."write_read_16x2@ss"]
worst = 416.0835411918904
misses = 0
mean = 416.93311448064276
sigma = 0.3961489954610813
read0_ns_mean = 6.1917028944723524
read0_ns_sigma = 2.6206323781152934
edge = 14.053600028818233

[violations]
hold_snm0 = -2.980650698126734
hold_snm1 = -0.480768596401704
read_held0 = -7.999925045471772
read_held1 = -7.961110970131319
write_t0 = -0.9816542477948778
write_t1 = -0.9829994599171866
halfselect_held1 = -7.961110970191904
halfselect_duty = -0.5756236491203304
write_read_16x2 = -2.9695168334731

[nominal]

[nominal.tt]
write0_ns = 0.4468424669553226
write0_margin_mv = 418.58764663794943
write0_held_mv = 799.9995880217556
write1_ns = 0.6276011112230435
write1_margin_mv = 424.9919444825032
write1_held_mv = 799.8374358524289
margin_mv = 418.58764663794943
read0_ns = 3.4500585149139766
read_held0_mv = 799.9995880333985
read_q0_mv = 49.51082825698542
read_held1_mv = 799.8374358644394
read_q1_mv = 799.999984821694
halfselect_qb_mv = 103.36191950464405
halfselect_duty_max = 0.9994833813980222
halfselect_held1_mv = 799.8374358778298
snm0_mv = 442.0347710119593
snm1_mv = 235.27363611892378
leak_q1_pa = 0.027017233936166285
peer_leak_pa = 0.03085617698850296
leak_ratio_q1 = 0.8755859141666491

[nominal.ss]
write0_ns = 0.6410756389663383
write0_margin_mv = 416.9369804471785
write0_held_mv = 799.9997553495882
write1_ns = 0.7506293938375848
write1_margin_mv = 424.2242305163536
write1_held_mv = 799.4948436590478
margin_mv = 416.9369804471785
read0_ns = 5.077876500227845
read_held0_mv = 799.9997553578198
read_q0_mv = 47.19034092854791
read_held1_mv = 799.4948433663214
read_q1_mv = 799.9999760478581
halfselect_qb_mv = 98.38505338078299
halfselect_duty_max = 1.0
halfselect_held1_mv = 799.4948433827343
snm0_mv = 445.5063786954068
snm1_mv = 243.56409555243923
leak_q1_pa = 0.01790971884685355
peer_leak_pa = 0.006593683932187844
leak_ratio_q1 = 2.716193107077085

[nominal.ff]
write0_ns = 0.31327367064453604
write0_margin_mv = 418.58837081902186
write0_held_mv = 799.9990873293608
write1_ns = 0.5658600567844019
write1_margin_mv = 410.310050086843
write1_held_mv = 799.8337320655286
margin_mv = 410.310050086843
read0_ns = 2.3818539593077617
read_held0_mv = 799.9990873535559
read_q0_mv = 52.28359945565795
read_held1_mv = 799.8337320539582
read_q1_mv = 799.9999894766622
halfselect_qb_mv = 112.03575597036556
halfselect_duty_max = 0.9991606147959828
halfselect_held1_mv = 799.833732065235
snm0_mv = 433.87349698071046
snm1_mv = 221.75312228795747
leak_q1_pa = 0.0442113793491794
peer_leak_pa = 0.3177449622859818
leak_ratio_q1 = 0.13914108671025155

[nominal.sf]
write0_ns = 0.2499328750994998
write0_margin_mv = 418.7918276250796
write0_held_mv = 799.9925043932906
write1_ns = 0.5483296863407645
write1_margin_mv = 424.24289465108455
write1_held_mv = 799.9734400262103
margin_mv = 418.7918276250796
read0_ns = 1.6650122429412164
read_held0_mv = 799.9925045471772
read_q0_mv = 37.51780399239475
read_held1_mv = 799.973439808549
read_q1_mv = 799.999566451356
halfselect_qb_mv = 103.67464176728149
halfselect_duty_max = 0.9983852850273252
halfselect_held1_mv = 799.9734402889816
snm0_mv = 358.0650698126734
snm1_mv = 220.9881265400639
leak_q1_pa = 0.14898911097904755
peer_leak_pa = 0.5392557060612813
leak_ratio_q1 = 0.27628657296417436

[nominal.fs]
write0_ns = 0.9172876102561087
write0_margin_mv = 411.603450622628
write0_held_mv = 799.9999773915083
write1_ns = 0.8500270041406708
write1_margin_mv = 396.95168334731
write1_held_mv = 796.1110920320783
margin_mv = 396.95168334731
read0_ns = 8.14537290331846
read_held0_mv = 799.9999773919131
read_q0_mv = 46.378623639311996
read_held1_mv = 796.1110970131319
read_q1_mv = 799.9999989862013
halfselect_qb_mv = 130.90343258891653
halfselect_duty_max = 0.9694623649120331
halfselect_held1_mv = 796.1110970191904
snm0_mv = 379.137445025649
snm1_mv = 108.0768596401704
leak_q1_pa = 0.014454149682707751
peer_leak_pa = 0.23333331794495038
leak_ratio_q1 = 0.06194635986840882

[fault_snm1_mv]
tt = 125.57523261821063
ss = 136.11494277672463
ff = 113.58431625063749
sf = 204.94239535657115
fs = 3.663422154455064e-07
