* edge count with no level given

vone one 0 pwl(0 0 10u 0 10.1u 1.8)
rone one 0 1k

.control
set num_threads=1
tran 20n 40u
.endc
.include ../../benches/measure/edges.inc
.control
print edge_count
.endc
.end
