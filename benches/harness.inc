* bench harness: the core's ports and the 10 uA reference of the bias tree
.include ports.inc
iref 0 ibias dc 10u pwl(0 {10u*(1-power_up)} 10u 10u)
rref ibias 0 10meg
