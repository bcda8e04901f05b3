* Body with a device of an unknown model: ngspice must report an error

vtop top 0 1
xdevice top 0 no_such_subcircuit
.control
op
echo "out_v = 1"
.endc
