# Generator stage phasing

In the first version both stage 2 converters ran in phase with stage 1. The generator testbench then ended every conversion with v1q 0.73% high at typ and 0.83% high at slow, against the 1% limit. The last restore edge shares the v1q flying capacitor, which was charged across vhalf and v1q in the phase before, with the v1q tank. At that moment vhalf was still 0.7% high from the injections of the last stepped capacitor, so half of that error was copied into v1q and stayed there for the rest of the conversion.

Both stage 2 converters now run in antiphase to stage 1. The flying capacitor of stage 1 then takes charge out of vhalf on the same edge where stage 2 hands charge to it. The worst tap error at the end of a conversion fell to 0.15% at typ and 0.17% at slow, with no change of switch size or driver energy.
