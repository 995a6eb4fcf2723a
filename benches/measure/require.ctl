* stops the run when the vector named by require_vector was not made
let require_ok = 0
let require_ok = length({$require_vector}) gt 0
if require_ok eq 0
  echo "error: $require_vector was not computed"
  quit 1
end
