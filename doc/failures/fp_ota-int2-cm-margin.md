# fp_ota: common-mode loop of INT2 at 24 deg

The stability bench at tt gave 24 deg of common-mode phase margin for INT2 and 70 deg for INT1. INT2's outputs carry only the comparators and the Rz branch, so its common-mode loop crossed at about 100 MHz, close to the pole of the sink gate node (about 130 MHz with 1:3 mirrors of L = 1 um).

The controlled share of each sink is now 20 of 45 uA through a 1:1 mirror, and the sense is a resistor pair with one pair behind it. INT2's common-mode loop now crosses between 16 and 23 MHz with at least 68 deg at every corner, and INT1's between 3.6 and 5.3 MHz.
