refresh_share: mixer sample against its sampling edge about the share pulse
.include refresh_sweep.spice

.control
set event = 3
.include refresh_sweep.control
.endc
.end
