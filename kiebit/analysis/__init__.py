"""Hand analysis of the front end: the thesis's bipolar stage and its CMOS forms."""
