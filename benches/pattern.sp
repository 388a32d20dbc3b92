raven-quad pattern bench
.include pattern_body.spice
.end
