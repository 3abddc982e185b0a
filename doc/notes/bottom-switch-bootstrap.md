# Bottom-plate VIN switch left on by a bootstrap on VIN

Cause: the architecture bootstraps both VIN-side switches on top of VIN. That suits the top-plate switch S4, whose other terminal never falls below VIN. The bottom-plate switch S2 has the bottom plate at VSS while it is off, so a gate resting at VIN would give it VGS = VIN and short VIN to VSS through S1 and the clip in every charge phase.

Fix: the cross-coupled bootstrap makes g (VIN to VIN + about VB) for S2 and gb for S4. S2's gate g2 is taken from g through a PMOS whose well sits on g, and pulled to VSS by an NMOS while chd is high. S2 then sees its full boost when on and 0 V when off.
