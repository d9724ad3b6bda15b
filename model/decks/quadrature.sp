quadrature network elements at 5 MHz, ports held at the follower's output level
.param level=1.2

xquadrature inp inn ip in qp qn cm 0 quadrature

vinp inp 0 dc {level} ac 0.5
vinn inn 0 dc {level} ac 0.5 180
vip ip 0 dc {level}
vin in 0 dc {level}
vqp qp 0 dc {level}
vqn qn 0 dc {level}

* wire
cwip ip 0 50f
cwin in 0 50f
cwqp qp 0 50f
cwqn qn 0 50f
cwcm cm 0 50f

.control
set num_threads=1
op

* series elements and the tap, with the outputs held
ac lin 1 5e6 5e6
let omega = 2 * pi * 5e6
let series_i = (vip#branch - vin#branch)
let i_resistance = 1 / real(series_i)
let q_capacitance = imag(vqp#branch - vqn#branch) / omega
let input = -(vinp#branch - vinn#branch)
let tap_conductance = real(input) - real(series_i)
echo "series $&i_resistance $&q_capacitance $&tap_conductance"

* shunt elements, with the outputs driven and the input held
alter vinp acmag = 0
alter vinn acmag = 0
alter vip acmag = 0.5
alter vin acmag = 0.5
alter vin acphase = 180
alter vqp acmag = 0.5
alter vqn acmag = 0.5
alter vqn acphase = 180
ac lin 1 5e6 5e6
let omega = 2 * pi * 5e6
let node_i = -(vip#branch - vin#branch)
let node_q = -(vqp#branch - vqn#branch)
let i_capacitance = imag(node_i) / omega
let q_conductance = real(node_q)
let q_node_capacitance = imag(node_q) / omega
echo "shunt $&i_capacitance $&q_conductance $&q_node_capacitance"
.endc
.end
