* edge count on logic levels of known answer

vone one 0 pwl(0 0 10u 0 10.1u 1.8)
vthree three 0 pwl(0 0 10u 0 10.1u 1.8 20u 1.8 20.1u 0 30u 0 30.1u 1.8)
* a 200 ns glitch low on a high level
vglitch glitch 0 pwl(0 0 10u 0 10.1u 1.8 20u 1.8 20.02u 0 20.2u 0 20.22u 1.8)
vlow low 0 0
rone one 0 1k
rthree three 0 1k
rglitch glitch 0 1k
rlow low 0 1k

.control
set num_threads=1
tran 20n 40u 0 20n
let edge_level = v(one) gt 0.9
.endc
.include ../../benches/measure/edges.inc
.control
let one_edges = edge_count
let edge_level = v(three) gt 0.9
.endc
.include ../../benches/measure/edges.inc
.control
let three_edges = edge_count
let edge_level = v(glitch) gt 0.9
.endc
.include ../../benches/measure/edges.inc
.control
let glitch_edges = edge_count
let edge_level = v(low) gt 0.9
.endc
.include ../../benches/measure/edges.inc
.control
let low_edges = edge_count
print one_edges three_edges glitch_edges low_edges
.endc
.end
