* bench harness: the core's ports and the 10 uA reference of the bias tree
.include ports.inc
iref 0 ibias dc 10u
rref ibias 0 10meg
