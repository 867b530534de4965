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
XC1 O1P VSS cparasitic C=1.5f
XC2 O1N VSS cparasitic C=1.5f
XC3 O2P VSS cparasitic C=1.5f
XC4 O2N VSS cparasitic C=1.5f
XC5 O3P VSS cparasitic C=2f
XC6 O3N VSS cparasitic C=2f
XC7 LP VSS cparasitic C=1f
XC8 LN VSS cparasitic C=1f
XC9 VBN VSS cparasitic C=5f
XC10 DEC VSS cparasitic C=3f
* clamp lines from the phase generator to each stage, about 10 um of Metal2
XC11 CL1 VSS cparasitic C=2f
XC12 CL1B VSS cparasitic C=2f
XC13 CL2 VSS cparasitic C=2f
XC14 CL2B VSS cparasitic C=2f
XC15 CL3 VSS cparasitic C=2f
XC16 CL3B VSS cparasitic C=2f

.ends gulcap_comp
