Gulcap comparator noise, three preamplifiers in their amplify phase
.param vcm=0.6
.csparam vdd={vdd}
.csparam vcm={vcm}

* SUPPLIES AND REFERENCE
VDDA vdda 0 {vdd}
VCM vcm 0 {vcm}
Vpd pd 0 0

* INPUT
* TA carries the AC input on VCM; TB sits at VCM.
Vin ta vcm dc 0 ac 1
Vtb tb vcm 0

* CHAIN IN AMPLIFY PHASE
* Clamps open and the latch in reset, as between the last release and the strobe.
Vcl cl 0 0
Vclb clb vdda 0
Vstrobe strobe 0 0
Xbias vbn pd vdda 0 gulcap_bias
Xpre1 ta tb o1p o1n cl clb vcm vbn pd vdda 0 gulcap_pre
Xpre2 o1p o1n o2p o2n cl clb vcm vbn pd vdda 0 gulcap_pre
Xpre3 o2p o2n o3p o3n cl clb vcm vbn pd vdda 0 gulcap_pre
Xlatch o3p o3n strobe lp ln vdda 0 gulcap_strongarm

* Each stored node gets a DC path for the operating point. 100 MOhm keeps the gate leakage's
* shift of the next stage's input under a millivolt and its corner at 10 kHz, and noisy=0 keeps
* these bench resistors out of the noise.
R1p o1p vcm 100Meg noisy=0
R1n o1n vcm 100Meg noisy=0
R2p o2p vcm 100Meg noisy=0
R2n o2n vcm 100Meg noisy=0
R3p o3p vcm 100Meg noisy=0
R3n o3n vcm 100Meg noisy=0

* TEMPERATURE PROBE
Btemp celsius 0 V=temper
Rtemp celsius 0 1Meg noisy=0

.control
* OPERATING POINT
* The bias is checked to run, since the operating point can fall back to a transient one.
op
let load_drop = $&vdd - v(xpre1.dp)
let tail_ua = 2e6 * load_drop / 37e3
let kelvin = v(celsius) + 273.15
set kelvin = "$&kelvin"
echo "tail_ua = $&tail_ua"

* GAIN
ac dec 20 1k 10G
let gain_vector = mag(v(o3p) - v(o3n))
meas ac gain find gain_vector at=1e6
set gain = "$&gain"

* OUTPUT NOISE
* The strobe reads the latch input, so its integrated noise is referred to the input by the
* chain's settled gain. Each stage's noise is stored once at its clamp's release and read
* again at the strobe, hence the factor sqrt(2) for noise that is white over a period.
noise v(o3p,o3n) Vin dec 20 1k 10G 1
setplot noise2
let chain_uv = 1e6 * sqrt(2) * onoise_total / $gain

* STORAGE kT/C
* Only the last clamp's sample stays at the latch input, on the 152 fF storage capacitor, and it
* is divided by the whole gain. The reset kT/C on the 96 fF top plate and the first two clamps'
* samples are stored by the clamp behind them, so they are printed but not counted.
let boltzmann = 1.380649e-23
let storage_uv = 1e6 * sqrt(2 * boltzmann * $kelvin / 152e-15) / $gain
let reset_uv = 1e6 * sqrt(2 * boltzmann * $kelvin / 96e-15)
let total_uv = sqrt(chain_uv^2 + storage_uv^2)
let output_mv = 1e3 * onoise_total
echo "gain = $gain"
echo "output_mv = $&output_mv"
echo "chain_uv = $&chain_uv"
echo "storage_uv = $&storage_uv"
echo "reset_cancelled_uv = $&reset_uv"
echo "noise_estimate_uv = $&total_uv"

* CONTRIBUTIONS
* Every device's share of the output noise, for the record (the rppd loads are xr1 and xr2).
print all
.endc
.end
