# a primitive kind that does not exist
kind = "inductor"
name = "coil"
