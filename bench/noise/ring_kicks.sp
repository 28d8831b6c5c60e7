* ring charge kicks
* The oscillator bench deck, to which the ring noise part adds its kick or noise current sources on stage 1.
.include ../oscillator/oscillator.sp
