Units on held plates for the charge read of the agree bench
* Three twins of 2.6, 2.5 and 2.7 fF on TA and 2.5, 2.6 and 2.4 fF on TB, held at 0.6 V through 10 Ohm.
* Each bottom plate rises to 1.2 V in turn and all fall back together. Each plate has 100 fF of its
* own and 10 fF to the other, and each hold source steps its plate by 2 mV in the plate windows.
.option method=gear trtol=1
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

* HELD PLATES
Vholda hold_a 0 pwl(0 0.6 100n 0.6 100.5n 0.602 180n 0.602 180.5n 0.6)
Vholdb hold_b 0 pwl(0 0.6 140n 0.6 140.5n 0.602 180n 0.602 180.5n 0.6)
Rholda hold_a ta 10
Rholdb hold_b tb 10
Cpa ta 0 100f
Cpb tb 0 100f
Cab ta tb 10f

* UNITS
V0 b0 0 pwl(0 0 20n 0 20.5n 1.2 50n 1.2 50.5n 0)
V1 b1 0 pwl(0 0 28n 0 28.5n 1.2 50n 1.2 50.5n 0)
V2 b2 0 pwl(0 0 36n 0 36.5n 1.2 50n 1.2 50.5n 0)
Ca0 b0 ta 2.6f
Ca1 b1 ta 2.5f
Ca2 b2 ta 2.7f
Cb0 b0 tb 2.5f
Cb1 b1 tb 2.6f
Cb2 b2 tb 2.4f

* DECISION
Vdec dec 0 pwl(0 0 390n 0 391n 1.2 620n 1.2 621n 0)
Rdec dec 0 1meg
