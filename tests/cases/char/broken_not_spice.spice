{"cell": "broken_not_spice", "ports": ["A", "Y", "VDD", "VSS"]}
