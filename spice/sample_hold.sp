.subckt sample_hold inp inn outp outn track trackb vdd vss

* pass devices
* an nmos switch barely conducts at the 0.55 V common mode, so the path is pmos only
Npass_p inp gate outp vdd pmos_slvt l=20n nfin=80 $ 50 GHz tracking at tt, 41 GHz at ss, sample_hold bench
Npass_n inn gate outn vdd pmos_slvt l=20n nfin=80 $ matches Npass_p

* equalizer
* the hold nodes are shorted at the start of the window while the pass devices are still off,
* so the hold capacitors never return the symbol of 2 UI before to the ctle. equalb falls with
* track and rises again as soon as gate falls
Nequal outp equalb outn vdd pmos_slvt l=20n nfin=64 $ kickback 0.03 mV/V at tt, 0.38 mV/V at ss, sample_hold bench
Nequal_track equalb track vdd vdd pmos_lvt l=20n nfin=2 $ holds equalb high outside the window
Nequal_gate equalb gate vdd vdd pmos_slvt l=20n nfin=32 $ ends the short before the pass devices open
Nequal_stack equalb track equal_x vss nmos_slvt l=20n nfin=32 $ starts the short on the track edge
Nequal_foot equal_x gate vss vss nmos_slvt l=20n nfin=32 $ matches Nequal_stack

* gate drive
* late rises one stage after trackb falls and opens the pass devices through Ngate_follow.
* at the end of the window the gate follows trackb up and track pulls it to vdd, so the
* sampling edge stays on the clock lines
Nlate_n late trackb vss vss nmos_lvt l=20n nfin=16 $ late falls after both pass devices are off
Nlate_p late trackb vdd vdd pmos_slvt l=20n nfin=48 $ opens the pass devices in time for 11 mV settling error at ss, sample_hold bench
Ngate_track gate track vdd vdd pmos_slvt l=20n nfin=32 $ completes the sampling edge to vdd
Ngate_late gate late vdd vdd pmos_lvt l=20n nfin=2 $ keeps gate high until late rises
Ngate_follow trackb late gate vss nmos_lvt l=20n nfin=64 $ pulls 160 fins of pass gate to trackb

* hold capacitance
* Ccomp takes back the charge that the rising gate puts on the hold nodes. late falls once
* both sides are off, so both get the same correction
Ccomp_p outp late {1.2f*cap_scale} $ common mode 10 mV above tracking at tt, sample_hold bench
Ccomp_n outn late {1.2f*cap_scale} $ matches Ccomp_p
Chold_p outp vss {6.5f*cap_scale} $ 10.6 fF a side at ss with the integrator gate, 0.99 mV rms kT/C at 105 C
Chold_n outn vss {6.5f*cap_scale} $ matches Chold_p

Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_late late vss {0.15f*wire_scale}
Cw_equalb equalb vss {0.15f*wire_scale}
Cw_equal_x equal_x vss {0.15f*wire_scale}
.ends sample_hold
