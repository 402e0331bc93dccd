* bias current sunk from the macro
* It scales with the supply and is exactly 1.00 uA at the set supply; scaling lets
* source stepping find the operating point.
giib ibias 0 vdd 0 {1u/vdd}
