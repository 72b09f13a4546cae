Model ring growing where the core's decayed
===========================================

The loop model's ring grew by 1.0019 a clock at tt (nominal) while the
whole circuit's ring in the model bench's loop run decayed by 0.99894, and at
ss_cold it grew by 1.0135 against the core's 1.0019.

Cause
  The model had been changed so that the next stage took each integrator's
  output as the phase ended, still short of its target, while the
  integrator's own state settled fully in its hold phase. That makes the
  T-structure feed back a mix of J and its previous value, which pushes the
  poles outwards. The core does not do this. On the extracted core at tt, o2
  came within about 2 mV of a 0.58 V step by the end of phase 2 and then moved
  by under 1 mV through the whole hold phase, so the error stays in the state.

Fix
  The model keeps each integrator's settling error in its state, as it did
  first. It then decayed by 0.99903 a clock at tt against the core's 0.99894
  (model bench, nominal). At ss_cold it decays by 0.99924 where the core grows
  by 1.0019, and that miss is still open: the model does not yet hold what
  makes the core's ring grow at slow silicon.
