* bias current sunk from the macro
* It scales with the supply and is exactly 1.00 uA at the set supply; scaling lets
* source stepping find the operating point. Like a tester's sink it loses its
* current as ibias falls to vss, so the ramp cannot drive the pin below ground.
bsink ibias 0 i = {1u/vdd} * v(vdd) * tanh(v(ibias) / 25m)
