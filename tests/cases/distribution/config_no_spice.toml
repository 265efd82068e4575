[library]
cells = ["licta"]
