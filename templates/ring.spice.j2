* {{ p.name }}: {{ "P+ tap ring in the substrate" if p.guard == "pplus" else "N+ tap ring in an N-well" }} around {{ "%g" % p.inner_width }} x {{ "%g" % p.inner_height }} um, {{ "%g" % p.width }} um wide
.subckt {{ p.name }} b
.ends {{ p.name }}
