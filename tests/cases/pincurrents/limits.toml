# corners of the pin-current case
kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"
