# Bias half too far from its taps

## Failure

The first bias half, with one guard ring around the PMOS and one around the NMOS, failed Magic's
full rules in 106 places on LU.2 and LU.3: diffusion more than 15 um from a tap of its well.

## Cause

The PMOS mirror is four rows of 10 um fingers, about 50 um tall inside its ring, and the NMOS
block about 35 um. The middle rows were out of reach of the ring. The KLayout deck does not check
these latch-up rules; Magic's full rules do.

## Fix

Three n-tap strips run between the PMOS rows and one p-tap strip across the NMOS block, each from
one side of its ring to the other. Every diffusion is now within 15 um of a tap, and both decks
pass.
