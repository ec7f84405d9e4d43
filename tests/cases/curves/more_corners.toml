[[corner]]
name = "ff_hot"
process = "ff"
