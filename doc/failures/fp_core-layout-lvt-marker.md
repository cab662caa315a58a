# fp_core layout: low-Vt marker ended inside a gate

The first GDS of the core gave 92 Magic errors (poly.1b, lvtn.3a, poly.8) at the centre line of every slice. The right half of each row is drawn mirrored, and a device narrower than its slot sits at the slot's far end there, but the marker extent was taken from the slot's near end. The lvtn edge then cut through the gate of latch_pn, which Magic read as two devices.

The marker now takes each device's drawn extent, including the offset in a mirrored slot.
