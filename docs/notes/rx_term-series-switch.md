# rx_term: series switches too narrow, a 1.6 GHz pole at ss

**Failure.** The first series transmission gates (NMOS 3u, PMOS 6u, l=0.13u) measured 615 ohm at tt
and 876 ohm at ss (a 1 uA AC current into inp with zero = 0, at 1 MHz; scratch deck in
build/work/fe/tg_CORNER). With the CTLE's gates (~105 fF) and the 10 fF wire behind them that is a
pole at 2.2 GHz (tt) and 1.6 GHz (ss): part of the channel's loss was made again on chip, and
fe_pulse showed the front end 2.6 dB down at 1 GHz at ss against 1.1 dB after the fix.

**Cause.** At vcm 0.84..0.93 V the NMOS has 0.2..0.4 V of gate drive and the PMOS carries most of
the current; the estimate of ~150 ohm had been taken for an NMOS near ground.

**Fix.** 12u/24u (4 and 8 fingers): 150 / 216 / 222 / 105 ohm at tt / ss / ss_cold / ff, a pole
near 7 GHz. The post-DFE eye estimate at sp/sn at ss rose from 198 to 231 mV
(`python3 benches/fe_pulse.py ss --chan channel/channel.spice:channel14`). The zero residual stays
below 1 uV with the wider gates' coupling.
