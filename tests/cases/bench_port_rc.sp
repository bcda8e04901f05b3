Known RC load through the port reduction: 300 ohm parallel 300 fF at 2.4 GHz

vtone tone 0 sin(0.9 20m 2.4G)
rsource tone port 200
vsense port load 0
rload load 0 300
cload load 0 300f

.control
set num_threads=1
tran 2p 20n 0 2p
let port_v = v(port)
let port_i = i(vsense)
let port_freq = 2.4e9
let port_from = 10n
let port_to = 20n
.include ../../bench/lib/port_rc.ctl
echo "port_ok = $&port_ok"
echo "port_r_ohm = $&port_r"
echo "port_c_ff = $&port_c"
.endc
.end
