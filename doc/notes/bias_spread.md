# Bias current spread over corners

The first beta multiplier ran its NMOS pair in strong inversion. Its current went from 5.2 uA at the slow corner to 10.7 uA at the fast corner, because the current scales with one over mobility and the square of the resistance, and both move the same way at the fast and hot corner. The first stage then ran out of headroom at the fast corner and its gain fell to 30 dB.

The pair is now 20 um by 2 um per unit, in weak inversion, where the current follows the thermal voltage over the rppd resistance. The gain deck measured 3.6, 4.8 and 7.0 uA at the slow, typical and fast corners.
