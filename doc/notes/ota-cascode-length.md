# ota1 gain limited by the NMOS output cascode

With the NMOS output cascode of ota1 at 30u/2u, the first loop bench gave a DC gain of 81.8 dB at tt and 81.7 dB at ff_hot (scratch runs of ota1_loop on the schematic netlist). That meets the 80 dB target with no margin for mismatch or layout. The operating point showed the cause: the hv NMOS output resistance is about a tenth of the PMOS one at the same length, so the lower cascode sets the output resistance.

We lengthened the cascode to 60u/4u, which keeps its Vdsat and doubles its gm times ro. The gain is now 86.0 to 86.6 dB at all three corners, and the phase margins moved by less than a degree, because the extra drain capacitance is small next to the feedback load. ota2 got the same change (21u/4u).

Both cascodes were later set to 90u/6u (ota1) and 32u/6u (ota2), together with a new cascode bias, for the gain at the ends of the output swing. The note "ota1 and ota2 gain at the low end of the swing" gives the reasons and figures.
