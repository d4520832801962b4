kind = "ring"
name = "ring_garbled"
guard = "pplus
inner_width = 10.0
