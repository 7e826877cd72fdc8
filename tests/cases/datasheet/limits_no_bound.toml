[[spec]]
name = "error"
figure = "pfdcp.error_ps"
unit = "ps"
