* speed_old_tune: a two-pass tune bench in the form of commit 66802c0
.include loop.inc
.control
set pass = 0
while $pass < 2
  tran 100p 70n
  if $pass = 0
    set f_low = "1"
  else
    set f_high = "2"
  end
  let next = $pass + 1
  set pass = "$&next"
end
echo "f_low_mhz = $f_low"
echo "f_high_mhz = $f_high"
.endc
.end
