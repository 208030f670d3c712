# Small stack: one transistor XM1 whose source S and drain D each rise from the
# diffusion to a met3 line. Boxes are nm; repeat = [nx, ny, pitch x, pitch y].
top = "stack"

[[cell]]
name = "stack_XM1"
shapes = [
  { layer = "diff", box = [0, 0, 1400, 2040] },
  { layer = "poly", box = [600, -300, 800, 2340] },
  { name = "source licon", layer = "licon", box = [215, 85, 385, 255], repeat = [1, 6, 0, 340] },
  { name = "drain licon", layer = "licon", box = [1015, 85, 1185, 255], repeat = [1, 6, 0, 340] },
  { layer = "li", box = [130, 0, 470, 2040] },
  { layer = "li", box = [930, 0, 1270, 2040] },
  { name = "source mcon", layer = "mcon", box = [215, 85, 385, 255], repeat = [1, 6, 0, 340] },
  { name = "drain mcon", layer = "mcon", box = [1015, 85, 1185, 255], repeat = [1, 6, 0, 340] },
  { layer = "met1", box = [130, 0, 470, 2040] },
  { layer = "met1", box = [930, 0, 1270, 2040] },
  # A tap strip on the source net: its contacts lie outside the diffusion
  { layer = "tap", box = [-800, 0, -400, 2040] },
  { name = "tap licon", layer = "licon", box = [-685, 85, -515, 255], repeat = [1, 6, 0, 340] },
  { layer = "li", box = [-770, 0, -430, 2040] },
  { layer = "li", box = [-770, 2000, 470, 2300] },
]

[[cell]]
name = "stack"
instances = [{ cell = "stack_XM1", at = [0, 0] }]
shapes = [
  { name = "source via1", layer = "via1", box = [225, 100, 375, 250], repeat = [1, 5, 0, 320] },
  { name = "drain via1", layer = "via1", box = [1025, 100, 1175, 250], repeat = [1, 5, 0, 320] },
  { layer = "met2", box = [-3000, 1200, 470, 1900] },
  { layer = "met2", box = [930, 1200, 4000, 1900] },
  { layer = "met2", box = [130, 0, 470, 2040] },
  { layer = "met2", box = [930, 0, 1270, 2040] },
  { name = "source via2", layer = "via2", box = [-2800, 1300, -2600, 1500], repeat = [2, 2, 400, 400] },
  { name = "drain via2", layer = "via2", box = [3200, 1300, 3400, 1500], repeat = [2, 2, 400, 400] },
  # A via2 on the source line above the row, which the source stack leaves out
  { layer = "met2", box = [-3000, 2600, -2000, 3000] },
  { name = "source via2 above", layer = "via2", box = [-2800, 2700, -2600, 2900] },
  { layer = "met3", box = [-3000, -1000, -2000, 3000] },
  { layer = "met3", box = [3000, -1000, 4000, 3000] },
]
labels = [
  { layer = "met3", text = "S", at = [-2500, 0] },
  { layer = "met3", text = "D", at = [3500, 0] },
]
