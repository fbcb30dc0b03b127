* Compares the vector named by the variable "name" with the vector "want" within
* the vector "tol", and prints one CHECK line.
.control
let got = $name
if abs(got - want) le tol
  echo "CHECK PASS $name = $&got, expected $&want"
else
  echo "CHECK FAIL $name = $&got, expected $&want"
end
.endc
