* the macro: ring array, well bias and the decision path
* vbulk is the well net itself, brought out unloaded for the production trim

.subckt cunora vdd vss vref vbulk pd vb3 vb2 vb1 vb0 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10
+ en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29
+ en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48
+ en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 s5 s4 s3 s2 s1 s0
+ trim_mode pfd_en cp3 cp2 cp1 cp0 cp_rst latch_clk dec
xarray en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38
+ en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57
+ en58 en59 en60 en61 en62 en63 s5 s4 s3 s2 s1 s0 trim_mode a b vbulk vdd vss array
xcore vdd vss vref vbulk pd vb3 vb2 vb1 vb0 a b trim_mode pfd_en cp3 cp2 cp1 cp0 cp_rst latch_clk
+ dec cunora_core
.ends cunora

* everything but the array, so a bench can pair it with a reduced array
.subckt cunora_core vdd vss vref vbulk pd vb3 vb2 vb1 vb0 a b trim_mode pfd_en cp3 cp2 cp1 cp0
+ cp_rst latch_clk dec

* well bias
xgen vb3 vb2 vb1 vb0 pd vbulk vdd vss vbulk_gen
cwells vbulk vss 8p $ estimate: 128 ring n-wells of about 100 um2 and 85 um edge, and the strap

* decision path
xpfd a b pfd_en trim_mode up upb dn dnb vdd vss pfd
xcp up upb dn dnb cp3 cp2 cp1 cp0 cp_rst pd vref vcp vdd vss cp
xlatch vcp vref latch_clk dec vdd vss latch
.ends cunora_core
