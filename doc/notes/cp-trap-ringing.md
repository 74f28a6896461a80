# Charge pump bench: trapezoidal ringing on the held-source current

With trap integration the current of the source that holds VCTRL alternated between two values on successive time steps (for example 2.12 and 1.79 µA at code 1), although its mean was steady. A mean over a plateau is still right, but a settling test on single samples never passes. The window and standby decks use gear integration, which damps this ringing. The pulse deck keeps trap integration, because it measures node voltages on the filter rather than a source current.
