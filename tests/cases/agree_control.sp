Known waveforms for the control section of the agree bench
* Three twins and two challenges. Each unit's current pulse is a trapezoid of 0.9 ns at its height, so
* its charge is height times 0.9 ns. The plate windows see a steady 0.1 pA on TA and known pulses.
.csparam twins=3
.csparam challenges=2
.csparam unit_first=20e-9
.csparam unit_spacing=8e-9
.csparam park_from=45e-9
.csparam park_to=55e-9
.csparam plate_base=60e-9
.csparam plate_window=40e-9
.csparam delta=0.002
.csparam first=200e-9
.csparam period=230e-9
.csparam before=88e-9
.csparam after=184e-9
.csparam decide=200e-9
.csparam stop=660e-9

* UNIT AND PLATE CURRENTS
* units 2.6, 2.5 and 2.7 fF C VDD on TA, 2.5, 2.6 and 2.4 on TB (in units of fC), and all three back
* together (-7.8 and -7.5)
Vholda hold_a 0 0
Vholdb hold_b 0 0
Ia 0 hold_a pwl(0 1e-13 20n 1e-13 20.1n 2.8888888889e-6 20.9n 2.8888888889e-6 21n 1e-13
+ 28n 1e-13 28.1n 2.7777777778e-6 28.9n 2.7777777778e-6 29n 1e-13
+ 36n 1e-13 36.1n 3e-6 36.9n 3e-6 37n 1e-13
+ 50n 1e-13 50.1n -8.6666666667e-6 50.9n -8.6666666667e-6 51n 1e-13
+ 101n 1e-13 101.1n -2.1111111111e-7 101.9n -2.1111111111e-7 102n 1e-13
+ 141n 1e-13 141.1n 5.5555555556e-9 141.9n 5.5555555556e-9 142n 1e-13)
Ib 0 hold_b pwl(0 0 20n 0 20.1n 2.7777777778e-6 20.9n 2.7777777778e-6 21n 0
+ 28n 0 28.1n 2.8888888889e-6 28.9n 2.8888888889e-6 29n 0
+ 36n 0 36.1n 2.6666666667e-6 36.9n 2.6666666667e-6 37n 0
+ 50n 0 50.1n -8.3333333333e-6 50.9n -8.3333333333e-6 51n 0
+ 101n 0 101.1n 4.4444444444e-9 101.9n 4.4444444444e-9 102n 0
+ 141n 0 141.1n -2.2222222222e-7 141.9n -2.2222222222e-7 142n 0)

* PLATES AND DECISION
* Challenge 0: TA 0.6 to 0.6013 V, TB 0.6 to 0.6003 V, decision high.
* Challenge 1: TA 0.61 to 0.6095 V, TB 0.59 to 0.5915 V, decision low.
Vta ta 0 pwl(0 0.6 300n 0.6 301n 0.6013 420n 0.6013 421n 0.61 530n 0.61 531n 0.6095)
Vtb tb 0 pwl(0 0.6 300n 0.6 301n 0.6003 420n 0.6003 421n 0.59 530n 0.59 531n 0.5915)
Vdec dec 0 pwl(0 0 390n 0 391n 1.2 620n 1.2 621n 0)
Rta ta 0 1meg
Rtb tb 0 1meg
Rdec dec 0 1meg
