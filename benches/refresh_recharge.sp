refresh_recharge: mixer sample against its sampling edge about the start of recharge
.include refresh_sweep.spice

.control
set event = 1
.include refresh_sweep.control
.endc
.end
