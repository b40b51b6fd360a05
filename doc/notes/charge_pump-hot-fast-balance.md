# Charge pump balance at ff, 125 C and 1.71 V

At ff_hot one aligned pulse pair came out 1.85 to 2.14 fC heavy on UP, and the leakage at out = 1.15 V was 9.77 nA, against 1.3 fC and 8 nA. The other corners held, with ss at -1.02 fC on the DN side, so the spread over the corners was 3.2 fC and no single switch size could bring both ends within 1.3 fC.

The dumps caused the spread. Each 0.42 um dump took its gate straight from the detector, so it turned on at the same edge that turned the switch off and turned off at the same edge that turned the switch on. A weak dump let the source node run down through the source after every pulse, and that tail carried part of the channel charge of the 3 um long source into out. The lvt UP source made the largest and most corner-dependent tail. A scratch deck with single 400 ps pulses into a kit filter showed the UP leg drawing -21.3 fC from out at turn-on and returning +32.0 fC after it at tt, against -31.5 fC and +44.0 fC at ff_hot. So UP gained 1.8 fC over tt at ff_hot, while DN lost 0.5 fC. Stronger dumps alone shrank the spread between tt and ff_hot from 2.2 fC to 1.1 fC at 1.26 um and 0.75 fC at 3 um, but each turned on against a closing switch and cut the UP pulse to 4.7 to 6.3 fC. The leakage was the idle UP source conducting backwards from out to its source node, because pbias sat at 1.065 V at ff_hot.

Each switch gate now passes two inverters, and each dump is driven by a NAND (UP) or NOR (DN) of the detector input and the switch gate. A dump therefore opens before its switch closes and closes only after the switch has opened, so the dumps could be made strong (2.5 um) without a fight at turn-on, and the tail ends at once. The UP switch and the two PMOS switches that replicate it went to 7.5 um and the DN switch and its replica to 4 um to center the pair over the corners. The wider replica in the pbias diode branch drops less, so pbias sits higher (1.087 V against 1.065 V at ff_hot with a 10 uA iref) and the backward conduction at 1.15 V falls from 9.6 to 5.6 nA.

The block bench (`benches/blocks/charge_pump.sp`, schematic netlists) now gives a first pair of -0.62, -0.06, -1.12, -0.88 and 0.61 fC at tt, ss, ff, ss_cold and ff_hot, and 7.0 nA of leakage at ff_hot. Note that each pulse now delivers about 75 % of Icp times its width (9.4 fC for 400 ps at tt), because the strong dumps cut the tail that used to refill the charge borrowed at turn-on.
