# Ring: common-mode latch-up at 125 °C

The first ring had cross-coupled latches at 3/8 of the main inverters (24 against 64 fins). It oscillated at tt 25 °C and at both process corners at -40 °C, but at ss and ff at 125 °C it settled into a static state with the two outputs of every stage equal, alternating low and high from stage to stage. A four-stage pseudo-differential ring is an even ring in its common mode, so it has a stable latched state whenever the common-mode gain of a stage exceeds one. In the common mode each latch inverter sees its own output and loads the stage like a diode, so a stronger latch lowers that gain. At 5/8 (40 fins) the ring leaves an exactly balanced start (both outputs of stage 1 at 0 V) and oscillates at tt 25 °C and at ss and ff at both temperature ends, at about 16% lower frequency than at 3/8 (tt, band 0, 0.35 V).
