refresh_reboost: mixer sample against its sampling edge about the end of recharge, when the spare boosts are re-boosted from rxin
.include refresh_sweep.spice

.control
set event = 2
.include refresh_sweep.control
.endc
.end
