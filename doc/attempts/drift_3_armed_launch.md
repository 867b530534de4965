# Drift attempt 3: C_V units raised one period after the unselected units are released

## Change

Only the drive of the drift bench was changed, in a scratch copy of bench/drift_drive.py that was not committed. At the launch edge only EN of the 48 unselected units falls. D of the C_V units rises on the next falling edge, and the 15 evaluations start on the rising edge after it. The sequencer was not changed.

## Run

`signoff sim` of the drift bench with that drive at ff_hot, 20 fixed-seed samples, schematic arrays with the inverter and transmission-gate unit, 2026-12-23.

## Figure

The sigma of the additive part is 0.012 mV at every one of the 15 evaluations, against 0.067 mV in the first evaluation with the sequencer's launch. The sigma of a_15 - a_1 falls from 0.058 mV to 0.002 mV, and the common-mode move of the first evaluation (-0.20 to -0.17 mV) equals that of the others. The floating plates are fully released before the C_V units swing the top plates, so they follow the 170 mV jump and return without losing charge.

## Outcome

Not taken. The extra period delays the first decision after power-down by 1 us, from 1.22 us to about 2.2 us at ss_cold against the 2 us wake-up limit, and lengthens every challenge by 1 us. The additive sigma with the sequencer's launch is already within the 0.1 mV budget.
