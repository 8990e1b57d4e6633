* ============================================================================
* channel_sensor.inc    3D sensor: 150 fF and a 1 nA leakage diode
* ============================================================================
* The diode's saturation current has no temperature coefficient, and its
* shot noise reaches .noise.
Csensor     in          0  150f
Dleak       0           in  sensor_leakage
.model sensor_leakage d(is=1n n=1 eg=1e-6 xti=0 cjo=0)
