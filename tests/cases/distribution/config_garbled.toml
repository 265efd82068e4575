[spice]
options "method=gear"
