* divider
v1 top 0 dc 3.3
r1 top mid 1k
r2 mid 0 2k
.control
set num_threads=1
op
let middle = v(mid)
print middle
.endc
.end
