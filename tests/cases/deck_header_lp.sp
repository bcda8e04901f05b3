* Header for the deck runner's tests: sets lp and the divider's top as a
* corner's header would
.param lp = 1.0
.param top = 4
