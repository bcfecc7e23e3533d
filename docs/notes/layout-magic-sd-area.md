# Layout: Magic's diffusion on a device with source and drain on one net

**Seen.** In the first extraction of the drawn pair (`signoff extract`, Magic, 2026-12-20) the
StrongARM's kickback dummy XKD2 (3 um, source and drain both on x1) carried as = 20.1 um^2 and
ps = 224 um, and the latch's load-balance capacitor XCB3 (1.2 um, source and drain both on dmux)
as = 5.5 um^2, ps = 62 um. Every other device on those nets carried its own strips (0.055 um^2 a
unit finger, 0.34 um^2 a 1 um finger), and they add up to 8.7 um^2 on x1 without the dummy. With
those areas the x nodes carried some 40 fF of junction that is not there.

**Cause.** Not in the layout: a test extraction of one two-finger PCell with source, drain and
both end strips tied by Metal1, with 1 um and with 20 um of wire on the net, gave each finger its
own strip areas (0.19 / 0.34 um^2). In the whole pair a device whose two diffusion terminals are
one net is given, besides its own strips, the diffusion that the net's other devices already
carry; which step of the extraction does it was not found.

**Fix.** layout/merge_fingers.py, which makes the netlist the benches simulate from Magic's (the
signoff configurations name it as the pair's extracted netlist), gives such a finger the areas
Magic gives a lone finger of its width: ad = as = 0.34 um x w, pd = ps = 2 (w + 0.34 um). Every
capacitor and every other area is Magic's; signoff checks the result against the schematic and
against Magic's capacitance.
