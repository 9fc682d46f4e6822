* Case: model card without lov, for the hand-estimate reader tests

.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      swgeo         =  1.0                         swjunasym     =  0.0
+ lvaro         =  0.0                         lvarl         =  0.0                         lvarw         =  0.0
+ lap           =  2.9423e-08                  wvaro         =  0.0                         wvarl         =  0.0
+ wvarw         =  0.0                         wot           = -1e-08                       dwq           = -1e-08
+ dlq           = '-1.3721e-08 -((1-pre_layout)*2e-08 )'
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                                           epsroxo       =  3.9
+ toxovo        =  '2.2404e-09*sg13g2_lv_nmos_toxovo'
+ cfrw          =  '2e-16 / ng'
