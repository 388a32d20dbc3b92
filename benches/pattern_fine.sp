raven-quad pattern bench at a 1e-15 C charge tolerance, the reference for the pattern bench's own split error
.include pattern_body.spice
.options chgtol=1e-15
.end
