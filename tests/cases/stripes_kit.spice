* stripes_kit.spice    no stub: the stripes deck draws kit devices only, written here
