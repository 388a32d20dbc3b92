raven-quad pattern bench at the trim code given as the parameter code, for picking the production codes
.include pattern_body.spice
.param trim_code = {code}
.end
