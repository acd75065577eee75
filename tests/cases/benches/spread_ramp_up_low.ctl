      if ramp = 2
        let start = start - 0.015
      end
