# Start-up injector left on at half current

## Failure

With lp high at ff_cold, the start-up's kick node ended every start-up and wake run at 1.47 V
instead of near vss, so the injector xmsi kept feeding bias_n. The supply current still lay in
its window (1.316 mA), so no row saw it, but M1's supply sensitivity rose to 0.49 (schematic,
startup bench through a scratch copy with the schematic's net names; 0.499 on the extracted
lna_top before the fix).

## Cause

The sense device xmss (2/1 um, gate on bias_n) is a 1/10 copy of the constant-gm diode, so it
sinks I_b / 10 when saturated: about 1.8 uA at half I_b. The pull-up xmsu (0.42/8 um PMOS) sources
up to about 2 uA at 1.98 V and -40 C, so at half current it won and kick rose.

## Fix

xmss is 6/1 um (I_b / 3.3), drawn in its old place as one 6 um finger. At zero current bias_n is
at vss and xmss is off whatever its width, so the start-up itself is unchanged. On the extracted
lna_top (`signoff sim signoff/cuyvel.toml startup --corner ff_cold --at lp=1`) kick now ends at
0.026 V, the sensitivity is 0.076 and the current 1.255 mA; at ff_cold with lp low kick ends at
0.014 V.

With the wider xmss the start-up and wake-up take longer at full power too: in `signoff run
signoff/cuyvel.toml` the worst start-up went from 1.39 to 1.60 us and the worst wake-up from 1.38
to 1.63 us (ss_cold), against 10 us and 2 us. The same run carries the other changes of the
low-power setting (lp driven through the mode bench's 1 kohm, the nodesets of the startup
bench), and the share of each in that rise was not separated.
