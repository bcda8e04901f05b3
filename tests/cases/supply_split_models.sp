* Stand-in devices for tests/supply_split.test under the kit's names, so that
* the copies of supply_split_core.sp run without the kit: level-1 MOSFETs of
* the test's own, w and l in um as the kit's subcircuits take them
.model test_n nmos level=1 vto=0.5 kp=200u lambda=0.05
.model test_nlvt nmos level=1 vto=0.3 kp=200u lambda=0.05
.model test_p pmos level=1 vto=-0.5 kp=80u lambda=0.05

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
m0 d g s b test_n w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1
m0 d g s b test_nlvt w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1
m0 d g s b test_p w={w * 1e-6} l={l * 1e-6}
.ends sky130_fd_pr__pfet_01v8
