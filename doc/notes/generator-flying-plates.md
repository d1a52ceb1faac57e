# Generator stage 1 flying capacitor

Every charge that the taps hand back to vref passes through the stage 1 flying capacitor, so it was
made three arrays of 25 units. On the drawn layout the Metal5 bottom plates of the three arrays put
600 fF on fly1_top, which swings 0.5 V at every phase change. Its charge went from vref into vhalf and
raised the taps, so tap_error reached 1.07 % at slow against its 1 % (`signoff run
signoff/step_generator.toml`). The model also showed that the third array's plate cost more energy
than its charge sharing saved.

The capacitor is now two arrays, and the second has its bottom plate on fly1_bottom, the side towards
vhalf. One plate's parasitic takes from vref what it hands to vhalf, and the other takes from vhalf
what it hands to vss, so vhalf gets as much charge from them as it loses. The same run then gave 0.72 %
at slow, and gives 0.43 % with the restore schedule of the notes on it. With a single array of 25 units the taps ended 1.5 % off at typ in the generator bench.
