[[corner]]
name = "tt"

[[spec]]
name = "gain"
min = 16
corners = [
  "tt",
]
