# VCO: M3/M4 pump L3's tap up and latch the swing at 1.6-2 V

**Seen.** Development decks with the tap fed by a pfet only: at ff, code 0,
vctrl 1.49 V the swing latched at 1.5-1.9 V and 8 mA with the pass fully off
and the tap still at 0.9-1.0 V; with L3 at 2.4 nH it latched at ff code 8
and rang at tt (development start-up decks from en, by hand).

**Cause.** M3 and M4 have drain and gate on the same coil. Once the gate
coil's swing exceeds the tap's height above the tail, the drain that is low
goes below the tail while its gate is high, so the device conducts in
reverse and clamps that end to the tail. The rectified current flows into
L3's tap and holds it up whatever the feed does.

**Fix.** The tap regulator sinks as well as sources (Mgn, 200 um, driven
from the regulator's output through a level shift), the gate coil stays at
1.6 nH, and the core's current is set at the tail, so the pump cannot raise
the current. No latch was seen at the 9 points or the crossings after that.
