# Agreement attempt 3: charges integrated inside the simulation

## Earlier attempts

1. The first bench on the extracted array (agreement notes, section Results): dv_err_ratio 0.89 and 1.43 at tt, with a per-plate error of 2.2 mV rms traced to the sidewall coupling between neighbouring bottom plates.
2. The grounded Metal5 fences between the plates of each row (drift attempt 4, agreement notes, section With the plate fences): 0.72 and 1.03, with the per-plate error down to 0.15 mV rms and a differential error of 0.06 to 0.07 mV rms left.

## Change

bench/agree.sp reads each hold current's charge from an ideal 1 pF capacitor that a current-controlled source charges, instead of the trapezoidal running integral (`integ`) of the saved current. The circuit, the challenges, the drive and the model's equation were not changed.

## Cause it removes

gear gives each hold current from the difference of the plates' charges between time points. A trapezoidal integral of those currents does not sum back to that difference, and the error depends on where the time points fall on each short pulse. On the charge-read test case (tests/cases/agree_charge_read.sp, ideal capacitors of known value) it read the units 0.3 to 5 % low (at reltol = 1e-4; 3.5 % low at the default) and the plate charges 1 % low. An ideal capacitor integrated by the simulator with the same method keeps the charge to within 2e-5 there. Errors of that kind on every unit charge of a challenge sum to a differential error of the size that was left.

## Runs

- `python3 -m pytest tests/test_agree.py`: 23 passed, including the exact read of the test case and a control section without the integrators that must fail.
- `signoff sim signoff/gulcap.toml agree --corner tt --samples 2 -j 2`, 2026-12-24: dv_err_ratio 0.032 and 0.024, sign_errors 0 (18 and 12 judged), dv_err_rms 0.0026 and 0.0019 mV, unit_sum_ratio 1.000 in both samples.

## Outcome

Taken. agree_dv is met at tt in both samples and leaves the open list.
