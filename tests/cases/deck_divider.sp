* Divider body for the deck runner: out = top * lower / (upper + lower)

vtop top 0 {top}
rupper top out {upper}
rlower out 0 {lower}

.control
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
