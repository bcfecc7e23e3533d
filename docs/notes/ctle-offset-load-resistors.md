# ctle: offset 3 sigma near its limit once resistor mismatch is modelled

**Failure.** The project's bench helper gave a CTLE offset of sigma 2.16 mV at tt (3 sigma band
-7.5..5.4 mV over 12 seeds), but a trial of the ctle_offset deck under `signoff sim` (a scratch
configuration with the locked limits and this one bench) gave sigma 3.17 mV, mean +- 3 sigma up to
9.79 mV: met, with 2.2 mV left of the 12 mV row.

**Cause.** Signoff's mismatch header calls the res, cap and hbt mismatch sections too; the project's
helper (`common.header(c, seed)`) calls only the MOS ones. The rppd loads (w=2u l=3.12u, 6.2 um^2)
carry the kit's 1.5 % rsh mismatch scaled by area, and their difference moves the output by
dR/R x 0.33 V: about 2.3 mV sigma, as large as the input pair's share.

**Fix.** Loads widened to w=5u l=8.34u (same 440 ohm, 42 um^2): sigma 1.94 mV at tt with the
resistor mismatch in (the scratch runner swaps in the same sections as signoff), 3 sigma band
-6.4..5.2 mV; 1.8..2.1 mV sigma at ss, ff and ss_cold. The helper's omission is reported to the lead.
