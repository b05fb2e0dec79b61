# burin design notes

Each entry is a design failure met while the blocks were brought up, with its cause and the fix now in the
netlist. Figures are from schematic simulations through `signoff sim` unless the entry says otherwise.

## Bias

- **Start-up never finished at ss_cold.** The first start-up used four NMOS followers from vbp, whose body
  effect left the start node at 0.45 V with the core off. The core took 512 us to start at tt and never started
  at ss_cold. With three followers the node stayed at 0.55 V with the core on at ff_hot, so the injector leaked
  65 nA and the core ran at 117 nA. Fix: a diode chain whose tap a copy of the core current grounds once the core
  runs.
- **Injector into vbn too weak.** A follower into vbn lifted it only to 0.3 V, where the cold core grows over
  tens of milliseconds. Fix: the injector sinks current from vbp.
- **Slow start on a slow ramp at -40 C.** Only 0.55 V was left on the chain tap, and start-up took 941 us on the
  10 ms ramp. Fix: the injector was widened to 10u/0.5u, which gives 18 us.

## Active diode (CPAD)

- **Late turn-off with matched sinks.** The comparator turned off 1.2 mV late with 15 uA flowing backwards,
  because the 100 ohm pass device gives only 6 mV at 60 uA. Fix: a +3 mV offset sink and a hysteresis sink.
- **False zc after a turn-on step.** Cp dumped 3.4 nC in a 500 uA burst when the diode turned on, the loop
  undershot, and a detector on the gate fired at 55 uA, so a flip started at peak current. Fix: a 13 mV
  hysteresis step and a detector that does not watch the gate.
- **Early zc at VREC 1.2 V, ss_cold.** The gate loop rings with a 45 us period there, and the comparator output
  dipped below the detector threshold, so zc came 400 us early. Fix: a third common-gate device whose sink is
  1.5 % below the others flags VNVC 0.5 mV below VREC.

## Load gating and test buffer

- **Hysteresis window too wide.** With a 1/12 copy of the bias current pulled from the divider tap, the window
  was 40 to 47.5 mV at tt and ff_hot, above the 44 mV limit. Fix: a 1/14 copy, which gives 29 to 41 mV.
- **Test buffer phase margin 43 degrees at ff_hot.** The bias current there is 1.86 times nominal. Fix: the
  Miller capacitor was raised from 1 pF to 2 pF.

## Benches

- **Timestep too small in the CPAD bench.** An ideal flip switch that opened on coil current stopped the run.
  Fix: a 2 kohm damping resistor and 20 pF across it. A 0 V sense source in the bridge path stopped it again at
  the second flip, and a 1 ohm sense resistor took its place.
