* edges of a logic level

* in: vector edge_level, 1 where the signal reads high and 0 elsewhere; out: edge_count
.control
let edge_last = length(edge_level) - 1
let edge_before = edge_last - 1
let edge_count = mean(abs(edge_level[1,$&edge_last] - edge_level[0,$&edge_before])) * edge_last
.endc
