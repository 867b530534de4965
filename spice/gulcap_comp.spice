.subckt gulcap_comp INP INN VCM CL1 CL1B CL2 CL2B CL3 CL3B STROBE PD DEC VDDA VSS

* PREAMPLIFIERS
Xpre1 INP INN O1P O1N CL1 CL1B VCM VBN PD VDDA VSS gulcap_pre
Xpre2 O1P O1N O2P O2N CL2 CL2B VCM VBN PD VDDA VSS gulcap_pre
Xpre3 O2P O2N O3P O3N CL3 CL3B VCM VBN PD VDDA VSS gulcap_pre

* LATCHES
* The StrongARM output that falls for INP > INN sets the SR latch.
Xlatch O3P O3N STROBE LP LN VDDA VSS gulcap_strongarm
Xhold LN LP DEC DECB VDDA VSS gulcap_srlatch

* BIAS
Xbias VBN PD VDDA VSS gulcap_bias

* WIRE LOADS
* Routes between the cells as the drawn core's extraction gives them, less the cells' own wiring
* (core layout notes, Route loads). The top-plate routes are in the array benches' own decks.
XC1 O1P VSS cparasitic C=2.4f
XC2 O1N VSS cparasitic C=2.4f
XC3 O2P VSS cparasitic C=2.4f
XC4 O2N VSS cparasitic C=2.4f
XC5 O3P VSS cparasitic C=1.2f
XC6 O3N VSS cparasitic C=1.2f
XC7 LP VSS cparasitic C=1.2f
XC8 LN VSS cparasitic C=1.2f
XC9 VBN VSS cparasitic C=52f
XC10 DEC VSS cparasitic C=49f
* the phase lines run from the phase generator across the channel and up the risers
XC11 CL1 VSS cparasitic C=32f
XC12 CL1B VSS cparasitic C=39f
XC13 CL2 VSS cparasitic C=45f
XC14 CL2B VSS cparasitic C=48f
XC15 CL3 VSS cparasitic C=53f
XC16 CL3B VSS cparasitic C=55f
XC17 STROBE VSS cparasitic C=44f

.ends gulcap_comp
