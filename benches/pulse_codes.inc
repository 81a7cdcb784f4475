* ZQ codes from the leg_table deck and legtable, written by benches/pulse_codes.sh.
* The corner is told apart by its supply (ss 1.71 V, tt 1.8 V, ff 1.89 V).
.param pu_code = {vdd < 1.75 ? 40 : (vdd > 1.85 ? 13 : 26)}
.param pd_code = {vdd < 1.75 ? 49 : (vdd > 1.85 ? 10 : 23)}
