test deck: a budget deck's setting line
.param lp = 0
.param lpx = 0
* .param lp = 0 in a comment stays
vlp lp 0 {lp * 1.8}
.end
