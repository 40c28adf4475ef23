# Model parameters with no [parameters] table

[model]
gain_db = 74.7
