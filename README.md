# kiebit

Analog blocks on SKY130, drawn from our own parameterised primitives.
