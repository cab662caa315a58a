# fp_fbswitch: park gate loads the straight and crossed lines unequally

The park gate first took both steering PMOS lines in one four-device NMOS stack, straightp above crossp. The phases bench at ss_cold (schematic) gave crossed windows 1.1 ps wider than straight ones, and a width spread of 1.26 ps against 0.37 ps for the slice with a NOR2 interlock. The two places in the stack see different Miller coupling as the inner nodes discharge.

The two lines now meet in two crossed branches between the shared window and EN devices, so each line drives one device at each place and the loads are equal by symmetry.
