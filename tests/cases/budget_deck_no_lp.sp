test deck: a budget deck that never sets lp
vlp lp 0 {lp * 1.8}
.end
