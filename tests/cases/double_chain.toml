[ports]
outputs = ["Y"]
