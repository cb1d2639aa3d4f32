* trim search logic on a known f0 curve
vtrim0 s0 0 0
vtrim1 s1 0 0
vtrim2 s2 0 0
vtrim3 s3 0 0
r0 s0 0 1k
r1 s1 0 1k
r2 s2 0 1k
r3 s3 0 1k
.control
set supply = 1.2
SEARCH
echo "result chosen=$chosen below=$below above=$above"
.endc
.end
